.. ----------------------------------------------------------------------------
.. comparator_step_sensitivity.rst  comparator events move with the step control
.. ----------------------------------------------------------------------------

Comparator events move with the step control
============================================

Symptom
-------
Whole conversions at tt_1v20_27c (trim code 16, schematic, cosimulated,
outside sign-off, 2026-12-19) gave the codes of reltol 1e-6 at reltol 1e-4
with gear integration, but settings that loosen the step control only a
little moved them by up to 8 LSB. The table gives the time of the first
comparator event at 250 nA against reltol 1e-6 (514) and the code.

.. list-table::
   :header-rows: 1

   * - options
     - first event against reltol 1e-6
     - code at 250 nA
   * - reltol 1e-5, gear
     - +0.01 ns
     - 514
   * - reltol 1e-4, gear
     - +0.05 ns
     - 514
   * - reltol 1e-4, gear, chgtol 2e-14
     - -23.8 ns
     - 506
   * - reltol 1e-4, trapezoidal
     - -16.9 ns
     - 515

The pedestal and the latch pulse widths stayed within 0.15 ns in the same
runs, so the error is in the time from the crossing to the event.

Cause
-----
The comparator's positive-feedback stage decides from a small imbalance on
nodes of a few femtofarads, whose charge lies below chgtol, so the local
truncation error bound on them is reltol times chgtol. Twice that bound, or
the trapezoidal rule's weaker damping, lets the stage decide 17 to 24 ns
early, which the following iterations double. The change is a jump, not a
drift: the same runs at the default chgtol matched reltol 1e-6 within 0.3 ns
at every event.

Status
------
The converter runs at reltol 1e-4 with gear and the default chgtol, where
the five accuracy inputs gave the codes of reltol 1e-6 at tt_1v20_27c, and the
tolerance record compares the two at every corner. A conversion then costs 70
to 105 s of CPU, so the CPU budget of the architecture is not met. A
comparator whose decision does not hang on the step control would allow the
looser settings, and ngspice's ``set xtrtol`` (the step-control factor that
XSPICE devices otherwise force to 1) would then be worth trying.
