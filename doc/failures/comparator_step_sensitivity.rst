.. ----------------------------------------------------------------------------
.. comparator_step_sensitivity.rst  comparator events move with the step control
.. ----------------------------------------------------------------------------

Comparator events move with the step control
============================================

Symptom
-------
Whole conversions (trim code 16, schematic, cosimulated, outside sign-off,
2026-12-19) moved their first comparator event by 17 to 24 ns, and their codes
by up to 8 LSB, at settings only a little looser than those that gave the codes
of reltol 1e-6. The table gives the first event against reltol 1e-6 and the
code.

.. list-table::
   :header-rows: 1

   * - conditions, input
     - options
     - first event against reltol 1e-6
     - code (reltol 1e-6)
   * - tt_1v20_27c, 250 nA
     - reltol 1e-4, gear
     - +0.05 ns
     - 514 (514)
   * - tt_1v20_27c, 250 nA
     - reltol 1e-4, gear, chgtol 2e-14
     - -23.8 ns
     - 506 (514)
   * - tt_1v20_27c, 250 nA
     - reltol 1e-4, trapezoidal
     - -16.9 ns
     - 515 (514)
   * - ff process, 1.2 V, 27 C, 400 nA
     - reltol 1e-4, gear
     - -22.7 ns
     - 810 (818)
   * - ff process, 1.2 V, 27 C, 400 nA
     - reltol 1e-4, gear, chgtol 3e-15
     - +0.05 ns
     - 818 (818)
   * - ff process, 1.2 V, 27 C, 400 nA
     - reltol 1e-4, gear, chgtol 1e-15
     - +0.04 ns
     - 818 (818)
   * - ff process, 1.2 V, 27 C, 400 nA
     - reltol 1e-5, gear
     - +0.02 ns
     - 818 (818)

The first one-shot's cut gave the same -22.5 ns at the ff process with gear at
reltol 1e-4, and the pedestal and latch pulse widths stayed within 0.15 ns in
every run, so the error lies between the crossing and the comparator output.

Cause
-----
The runs point at the comparator's positive-feedback stage, which decides
from a small imbalance on nodes of a few femtofarads. Their charge lies below
chgtol, so the bound on their local truncation error is reltol times chgtol.
At 1e-18 or more (and with the trapezoidal rule's weaker damping at tt) the
stage decides about 20 ns early, which the iterations then double. The change
is a jump rather than a drift, which suggests a decision taken inside one long
step. This is read from the runs above, not proven.

Status
------
This was the first-cut comparator. The second cut decides through a gain
stage, a buffer and a latch of larger nodes, and with it the whole-converter
decks run gear at reltol 1e-4 with the default chgtol and xtrtol 3 (the
step-control factor that XSPICE devices otherwise force to 1). The tolerance
record compares the codes of that setting with reltol 1e-6 at every corner on
the extracted core, and the speed record gives its CPU time. The one-shot deck
keeps chgtol 1e-15, because the kit's PSP build stalled it at ss_1v08_0c
without it.

Conversions of the second cut at 125, 250 and 400 nA at tt_1v20_27c (trim
code 16, extracted core, scratch runs of 2026-12-20) gave codes 257, 513
and 820 at the CI setting, with chgtol 1e-15, at a largest step of 2 ns,
and at reltol 1e-6 with chgtol 1e-15 and 2 ns together, at 277 to 283 s,
417 to 431 s, 282 to 355 s and 1226 to 1287 s of CPU a conversion (eight
runs at once). The extreme corners were not run at these settings.
