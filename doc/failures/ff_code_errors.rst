.. ----------------------------------------------------------------------------
.. ff_code_errors.rst  code errors past 6 LSB at ff_1v32_70c, from the largest time step
.. ----------------------------------------------------------------------------

Code errors past 6 LSB at ff_1v32_70c
=====================================

Symptom
-------
In the CI run of 2026-12-19 on commit a20f3a5 (extracted core) two rows
missed their 6 LSB limit at ff_1v32_70c. Mismatch sample 4 of the accuracy
bench read 977 at 480 nA (-6.04 LSB) after a trim to code 16, while its other
inputs read within 2 LSB. The latency bench read 459 at 221.1 nA (+6.17 LSB),
an input whose SREF event falls 10 ns after a clock edge, while 345.9 nA read
708 (-0.4 LSB). Over the eight tt_1v20_27c mismatch samples the worst error
was 6.00 LSB (sample 5, -6 at 375 nA), at the limit.

Cause
-----
The errors are single inputs of several LSB on otherwise good dies, not gain
or offset. The waveforms of the CI runs were not saved, so the decks were run
again (2026-12-19 and 2026-12-20).

A scratch conversion of 221.1 nA at trim code 16 on the nominal extracted
core at ff_1v32_70c (kit PSP build, CI setting, node voltages saved) read
460, +7.19 LSB, so the latency case repeats outside sign-off. In 15 of its 17
armed phases the comparator fired 50.2 to 51.2 ns after the capacitors
crossed, and in two (VT of the first iteration and X2 of the sixth) it fired
after 24.9 and 24.6 ns. An early decision of 25 ns in one phase does not
cancel between the iterations. The charge that each ramp took to reach the
held capacitor was within the 5 to 14 ns of Iref time of the other phases,
so the capacitors and the steering did not cause it.

The same deck with xtrtol at its XSPICE default, and otherwise the CI
setting, read 454 (+1.19 LSB), and every one of its 17 delays lay between
50.4 and 51.5 ns (scratch run, 189 s of CPU against 123 s). The early
decisions therefore come from the loose step control that xtrtol 3 allows
near the logic edges, not from the circuit.

The early phases lie where the step control let the comparator's decision
fall inside long steps. In the latency deck at xtrtol 3 the steps were the
largest allowed, 20 ns, through the crossing and for 30 ns after it, and the
comparator then fired within one step of 12 ns. The comparator decides about
50 ns after the crossing, so a 20 ns step spans much of its decision.

The decks of the misses were run again from the CI run's own folders (same
header, mismatch draw and trim code) with only the step control changed, and
with the capacitor voltages, EN, the event pulse and the comparator output
saved (scratch runs of 2026-12-20, extracted core, kit's PSP build, up to
eleven runs at once on eight cores). The third deck is sample 5 at
tt_1v20_27c, whose -6 LSB at 375 nA set the code_error_mismatch figure of
that CI run at its limit. The table gives the codes and the comparator delays
of the 17 armed phases. A stalled run gave no code.

.. list-table::
   :header-rows: 1

   * - deck
     - xtrtol
     - largest step
     - code
     - delays (ns)
   * - latency, 221.1 nA, ff_1v32_70c
     - 3
     - 20 ns
     - 459 (+6.2 LSB)
     - two of 24.9 and 25.1, the others 49.6 to 51.2
   * - latency, 221.1 nA, ff_1v32_70c
     - 3
     - 10 ns
     - 454 (+1.2 LSB)
     - 50.1 to 51.1
   * - latency, 221.1 nA, ff_1v32_70c
     - 3
     - 8 ns and 5 ns
     - stalled at 20.1 and 8.1 us
     - n/a
   * - latency, 221.1 nA, ff_1v32_70c
     - 3
     - 6 ns
     - 454 (+1.2 LSB)
     - 50.2 to 51.3
   * - latency, 221.1 nA, ff_1v32_70c
     - XSPICE default
     - 20 ns
     - 454 (+1.2 LSB)
     - 50.4 to 51.5
   * - sample 4, 480 nA, ff_1v32_70c
     - 3
     - 20 ns
     - 977 (-6.0 LSB)
     - four of 25.4 to 29.1, the others 44.3 to 51.9
   * - sample 4, 480 nA, ff_1v32_70c
     - 3
     - 10 ns
     - stalled at 11.2 us
     - n/a
   * - sample 4, 480 nA, ff_1v32_70c
     - 3
     - 9, 8 and 5 ns
     - 982 (-1.0 LSB) with each
     - 44.2 to 51.5
   * - sample 5, 375 nA, tt_1v20_27c
     - 3
     - 20 ns
     - 762 (-6.0 LSB), the CI run
     - not saved
   * - sample 5, 375 nA, tt_1v20_27c
     - 3
     - 10 ns
     - stalled at 8.6 us
     - n/a
   * - sample 5, 375 nA, tt_1v20_27c
     - 3
     - 8 ns
     - 769 (+1.0 LSB)
     - 48.8 to 49.9

The delays on sample 4 alternate between about 45 and 51 ns because its
comparator offset takes a sign in each direction of DIR.

The size of the early decision follows the largest step. Sixteen further
decks of the same CI run at all three corners, each of which had stalled
there and been repeated at the default xtrtol, were run at 10 ns, and the
five that stalled and sample 4 at 480 nA at 8 ns. The worst phase of a run
lay up to 11.6 ns below the median of its direction at 10 ns (11 decks that
ran), and up to 6.8 ns below at 8 ns (8 decks that ran, among them the two of
11.6 and 10.7 ns at 10 ns, 125 nA on samples 3 and 4 at ff_1v32_70c, which
lay within 0.8 ns at 8 ns). Every deck that ran gave the code of its CI
repeat, or in one case 1 LSB from it.

Fix
---
The whole-converter decks now take steps of at most 8 ns (scripts/
converter.py), with xtrtol 3 as before, and a stall is repeated first at 6 ns
(failure note on the simulator stall). The tolerance comparison now also
takes the two latency inputs, 221.1 and 345.9 nA, beside the five accuracy
inputs, and the tolerance record of 2026-12-20 holds the comparison at this
setting.

The CI run of 2026-12-20 on a fresh clone of commit 5743a50, the first at
this setting, met both rows: code_error_corner_mismatch read 2.04 LSB worst
(ss_1v08_0c sample 4) and latency_code_error 1.71 LSB (ss_1v08_0c), and
code_error_mismatch, 6.00 LSB at the limit in the run before, read 2 LSB
(tt_1v20_27c sample 1). Both rows left signoff/pending.
