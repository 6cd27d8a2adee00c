.. ----------------------------------------------------------------------------
.. comparator_noise_latch.rst  comparator noise over 100 uV at the latch input
.. ----------------------------------------------------------------------------

Comparator noise over 100 uV at the latch input
===============================================

Symptom
-------
The noise bench read the comparator at the gain stage's output, one linear
stage short of the latch (imtick design review, section Review of the
comparator's third cut, entry 35). Read at the buffer output, where the latch
decides, and divided by the gain to there, the third cut gave the figures of
the following table (comparator_noise bench, extracted core, 27 kHz to
10 GHz, signoff sim of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - run
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_70c
   * - nominal
     - 69.66 uV rms
     - 58.42 uV rms
     - 98.92 uV rms
   * - nominal, 27 kHz to 1 GHz
     - 68.66 uV rms
     - 57.99 uV rms
     - 95.33 uV rms
   * - 30 mismatch samples
     -
     -
     - 88.08 to 114.46 uV rms, 12 above 100 uV

The nominal die meets comp_noise by 1 %, and comp_noise_mismatch is missed
(sample 13, gain 21.8 against 28.2 nominal at 0.01 V common mode).

Cause
-----
The buffer stage's own noise reaches the latch over the buffer's output
pole, a few hundred megahertz, while everything ahead of it is limited by
the gain stage's pole near 9 MHz. Divided by the gain of about 13 ahead of
the buffer, it adds about 54 uV rms in quadrature to the 82.8 uV read at
the gain stage's output at ff_1v32_70c.

The samples that miss are those with the lowest gain. The gain stage with
its diode loads keeps its gain of about 2.55 over mismatch, but the preamp
and the buffer have resistor loads, so their gain follows their current,
which every mirror takes from the one-unit bias diode XP1 and the VBN sink
XN1. In the worst schematic sample of the first attempt (sample 30 at
ff_1v32_70c), XN1 drew 8 % less than nominal, the tail 20 % and the buffer
23 % less, and the preamp and buffer gains were 16 % and 21 % low.

Fix
---
Gate capacitors of about 29 fF (pMOS on VDDA, 2u x 1.2u in two fingers, XP40
and XP41) on both buffer outputs move the buffer's pole near 40 MHz. This
filters the buffer's noise and the gain stage's noise above that pole, at the
cost of about 7 ns of delay, and it adds no current. The attempts are listed
in the following table, each with the comparator bench's delay (worst of the
corners), the bow bench's bow (worst of the corners) and the awake current at
tt_1v20_27c, all on the extracted core unless marked.

.. list-table::
   :header-rows: 1

   * - attempt
     - noise, nominal and worst of 30 at ff_1v32_70c
     - delay
     - bow
     - awake current
   * - third cut as it was
     - 98.92 and 114.46 uV rms
     - 45.37 ns (ff_1v32_70c)
     - 0.365 LSB (ff_1v32_70c, CI run of c6897ac)
     - 14.67 uA
   * - 1: XP40 and XP41, 29 fF each (kept)
     - 81.42 and 97.20 uV rms (schematic 86.09 and 104.28 uV rms)
     - 50.83 ns (ss_1v08_0c)
     - 0.291 LSB (ff_1v32_70c)
     - 14.65 uA

With attempt 1 the nominal die reads the figures of the following table
(signoff sim of 2026-12-21, extracted core).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_70c
   * - noise, 27 kHz to 10 GHz
     - 59.73 uV rms
     - 49.96 uV rms
     - 81.42 uV rms
   * - crossing-to-pulse delay
     - 48.05 ns
     - 50.83 ns
     - 48.89 ns
   * - bow
     - 0.150 LSB
     - 0.270 LSB
     - 0.291 LSB
   * - awake current
     - 14.65 uA
     - 14.70 uA
     - 13.64 uA

Scratch runs on the extracted netlist of the third cut, with the gate
capacitors placed in the deck, took the candidates as follows. About 10, 20
and 40 fF on each output gave 88.5, 83.5 and 77.4 uV rms for the nominal die
at ff_1v32_70c. On mismatch sample 13 the 29 fF and 38 fF devices gave 91.6
and 88.8 uV rms against 113.9 uV rms, and 38 fF made the delay 53.4 ns at
ss_1v08_0c against 51.0 ns for 29 fF, so the smaller device was kept.

A bias branch of more units narrows the current spread. With XN1 and XP1 at
two and at four units on top of attempt 1, the two worst schematic samples
read 98.6 and 95.0 to 95.6 uV rms against 103.2 and 104.3 uV rms, for 0.16
and 0.48 uA more drawn at every moment, asleep too. It was not taken,
because attempt 1 meets the row on the extracted core and the comparator's
current is already over its budget.

With attempt 1 the comparator mismatch bench at ss_1v08_0c (16 samples,
extracted core) gave a trip sigma of 0.519 mV, trip points from -1.32 to
1.80 mV at 3 sigma, no false trip, and 82.26 ns of delay at the mean plus 3
sigma, against 62.90 ns for the third cut (row comp_delay_mismatch, pending).
The two devices change the draw of every device after them in the extracted
netlist, so the samples differ from those of the third cut. The same
netlist with XP40 and XP41 shrunk to minimum gates, which keeps that draw,
read 75.74 ns and a trip sigma of 0.456 mV, so about 13 ns of the rise is the
new draw and about 6.5 ns the capacitors. The comparator tail bench gave the
third cut's figures at every corner (tail change 0.33 to 0.53 %), and the
core's own sign-off configuration passed DRC and LVS with the two devices
(core_delay 48.06 to 50.83 ns).

The rows keep the band they had, 27 kHz to 1 GHz, and the bench prints the
integral to 10 GHz beside it. Over that band attempt 1 reads 80.16 uV rms on
the nominal die at ff_1v32_70c (comp_noise) and 73.75 to 95.08 uV rms over
the 30 samples (comp_noise_mismatch), and 97.21 uV rms worst to 10 GHz
(signoff sim of 2026-12-21, extracted core).

The figures above are those of XP40 and XP41 at the start of the latch row.
They now close the pairs row (failure note on the buffer capacitor
placement), where comp_noise reads 77.94 uV rms and comp_noise_mismatch
89.56 uV rms at ff_1v32_70c and comp_delay 53.42 ns at ss_1v08_0c (signoff
sim of 2026-12-22, extracted core).
