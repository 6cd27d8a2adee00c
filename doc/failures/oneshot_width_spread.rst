.. ----------------------------------------------------------------------------
.. oneshot_width_spread.rst  one-shot widths over the redundancy margin
.. ----------------------------------------------------------------------------

One-shot widths over the redundancy margin
==========================================

1. Design
---------
The latch pulse and the pedestal come from two copies of the same
current-starved one-shot. Its timer is charged to VDDA by the set, then
discharged by the sink XN5 at the VBW bias, and the pulse ends as the timer
falls through the threshold of the detector XN8 and XP6. The sequence holds
while q = p + d + w stays within the 260 ns that the sequence model checked
(imtick design review, section Review of the comparator's third cut, entry
38), where p is the pedestal, d the comparator's crossing-to-pulse delay and
w the latch pulse.

2. Symptom
----------
The redundancy_margin row (q at the mean plus 3 sigma over 16 mismatch
samples) was met at ss_1v08_0c and missed by 17 ns at ff_1v32_70c. The
figures of the following table come from signoff sim of the redundancy bench
on 2026-12-21 with 16 samples at each corner, on the extracted core with the
comparator's buffer capacitors and the schematic one-shots and bias.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_1v08_0c
     - ff_1v32_70c
   * - q, mean plus 3 sigma
     - 216.62 ns
     - 277.01 ns
   * - q, mean and sigma
     - 197.27 ns, 6.45 ns
     - 243.58 ns, 11.14 ns
   * - p, mean and sigma
     - 69.85 ns, 7.09 ns
     - 92.45 ns, 7.64 ns
   * - d, mean and sigma
     - 56.71 ns, 7.10 ns
     - 57.80 ns, 11.45 ns
   * - w, mean and sigma
     - 70.70 ns, 5.32 ns
     - 93.33 ns, 5.85 ns

3. Cause
--------
The nominal width grew by a third from ss_1v08_0c to ff_1v32_70c (67.4 to
89.4 ns in the oneshot bench). A scratch probe of the timer (one one-shot
behind a kit buffer, TRIG held, schematic) split the growth into three
parts. The swing from VDDA to the threshold rose from 0.61 to 0.77 V,
because the threshold followed only a third of the supply (0.44 to 0.52 V).
The timer capacitance rose from 17.8 to 19.8 fF as its MOS gates sat deeper
in inversion, while the sink current rose by only 4 %.

The mismatch of the sink is not the lever. In these samples p and w correlate
negatively with d (-0.38 and -0.33 at ff_1v32_70c), so q over the same
samples would read about 278 ns even if p and w had no spread at all. The
mean width at ff_1v32_70c has to come down, and the pedestal at ss_1v08_0c
must not get shorter, because the comparator's pedestal gap at the start of
VT rests on it.

4. Attempts
-----------
Both attempts skew the detector towards its pMOS. The threshold then sits
near VDDA less the pMOS threshold and follows the supply, so the swing stays
near 0.48 V at every corner. XN6 was resized to keep the pedestal at
ss_1v08_0c. Attempt 1 used XN8 at 0.15u x 4u, XP6 at 1.2u x 1u, XP4 at 1u
and XN6 at 0.53u. Attempt 2 used XN8 at 0.15u x 2u, XP6 at 1.2u x 0.5u and
XN6 at 0.98u, with XP4 at its old 0.5u. The following table gives the
figures of each. The widths, the retrigger change and the charge come from
the oneshot bench (signoff sim at each corner), the q figures from the
redundancy bench with 16 samples, all schematic one-shots on the extracted
core, 2026-12-21.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - attempt 1
     - attempt 2
   * - width at ss_1v08_0c, tt_1v20_27c, ff_1v32_70c
     - 67.37, 77.81, 89.40 ns
     - 67.41, 71.51, 75.59 ns
     - 67.66, 70.74, 71.89 ns
   * - width change of a second TRIG 0 to 50 ns after a pulse, worst
     - 0.41, 0.63, 0.91 ns
     - 4.53, 5.08, 3.86 ns
     - 0.99, 0.88, 0.92 ns
   * - TRIG to PULSE, worst setup
     - 1.41, 0.65, 0.44 ns
     - 2.60, 1.59, 1.30 ns
     - 1.85, 0.98, 0.71 ns
   * - pedestal charge
     - 59.9, 120.7, 280.2 fC
     - 80.7, 162.5, 369.1 fC
     - 83.1, 193.3, 453.5 fC
   * - oneshot_width, oneshot_held, oneshot_missing
     - met
     - met
     - met
   * - q at ff_1v32_70c, mean plus 3 sigma
     - 277.01 ns
     - 249.32 ns
     - 240.24 ns (mean 207.92, sigma 10.77)
   * - q at ss_1v08_0c, mean plus 3 sigma
     - 216.62 ns
     - not run
     - 218.15 ns (mean 198.55, sigma 6.53)

Attempt 1 met the row but was not kept. Its weak nMOS let expired fall only
after the set had ended, and the detector's settling then kicked the timer
by an amount that depended on where expired stood when TRIG rose. Just after
a pulse expired was still rising, so the second pulse started 40 mV higher
on the timer at tt_1v20_27c and ran 4 to 5 ns longer (scratch probe with two
triggers). That breaks the rule that the width holds within 1 ns for
triggers 0 to 50 ns after the previous pulse (imtick design review, section
Review of the first circuit, entry 5). With XP4 at 0.5u the change was 5.45
to 7.32 ns, and a wider XP4 did not cure it.

5. Fix
------
Attempt 2 is kept. Its shorter nMOS lets expired fall before the set ends,
and the width changes by 6 % from ss_1v08_0c to ff_1v32_70c against 33 %
before. The pedestal at ss_1v08_0c is 0.29 ns longer in the oneshot bench,
and in the redundancy bench it is longer than before in 15 of the 16 samples
and 0.6 ns shorter in sample 5 (62.39 ns against 62.15 ns at the shortest).

The comparator_mismatch bench at ss_1v08_0c with 16 samples (signoff sim,
extracted core) gave the same trip rows to four digits (comp_false_trips 0,
comp_trip_sigma 0.519 mV, comp_trip_point 1.795 mV, comp_trip_late 0.204 mV)
as a run of the same bench on the same comparator with the old one-shot
(signoff sim of 2026-12-21). comp_delay_mismatch, a pending row, read 82.69
ns against 82.26 ns in that run, because PULSE now rises about 0.4 ns later
at ss_1v08_0c. The convert bench at tt_1v20_27c gave code 511 at 250 nA in 29
cycles, as before, with trim code 16 and one repeat after a stall.

The skewed detector conducts longer while the timer ramps through, so the
one-shots' supply current rose from 0.085 to 0.136 uA at tt_1v20_27c and from
0.211 to 0.332 uA at ff_1v32_70c (supply figure of the oneshot bench). The
retrigger change at ss_1v08_0c (0.99 ns, worst with 5 ns TRIG edges) leaves
little room under that 1 ns. The power bench and the model bench were not run
on this cell.
