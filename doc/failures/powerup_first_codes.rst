.. ----------------------------------------------------------------------------
.. powerup_first_codes.rst  first codes after power-up were wrong
.. ----------------------------------------------------------------------------

First codes after power-up were wrong and flagged valid
=======================================================

Symptom
-------
After a 1 us ramp of the supplies at tt_1v20_27c, Iref was zero for about
20 us and within 0.1 % only after 71 us, and VBW stayed near 0.01 V for
20 us, so neither one-shot had a sink current. VALID pulsed in every frame,
and the first two codes were wrong (imtick design review, section Review of
the comparator's third cut, entry 36).

Cause
-----
The bias generator is fed only by the pin current. The pin diode, the main
mirror, the trim units and the bias mirrors on VBP carry about 20 pF of gate
at 125 nA, so VBP slews from VDDA at about 6 mV/us before the mirrors conduct,
and VCP and VCG follow more slowly. Nothing in the block knows when the bias
is ready, and the logic starts a frame at the first clock edge after reset.

Fix
---
The datasheet states a reset time. RST_N must stay low for at least 100 us
after VDDA, VDDD and IREF have reached their operating values, and at
full-scale input the first frame after its release gives a good code, at
most 36 cycles after its CLEAR edge; at low input it may not (below). A
probe of the bias generator and the reference alone (schematic, trim code
16, the reference output held at half the supply, 2026-12-21) ramped the
supply and the pin current from zero in 1 us and gave the times in the
following table.

.. list-table::
   :header-rows: 1

   * - corner
     - Iref within 1 %
     - within 0.5 %
     - within 0.1 %
     - VCG within 1 mV
   * - tt_1v20_27c
     - 60.1 us
     - 61.5 us
     - 79.8 us
     - 76.7 us
   * - ss_1v08_0c
     - 62.6 us
     - 63.9 us
     - 81.4 us
     - 78.0 us
   * - ff_1v32_70c
     - 55.6 us
     - 57.0 us
     - 78.9 us
     - 73.7 us

A code at full scale moves by 6 LSB for about 0.6 % of Iref, so 100 us leaves
margin at every corner. The powerup bench converts the first frame after the
ramp and the reset on the whole converter (extracted core) beside a
conversion from the bias point. At tt_1v20_27c and 480 nA both gave code 982,
and the first VALID came at 127.0 us (signoff sim of 2026-12-21). A faster
start, for example a start-up current into VBP, was not tried, because a
stated reset time costs nothing in area or power.

Low input
---------
The rule holds at full-scale input only. The runs filed with the project's
issue 35 (whole converter, extracted core, logic cosimulated, trim code 16,
VDDA, VDDD and the 125 nA bench reference ramped together from zero in 1 us,
the photodiode's 4 pF on IIN, RST_N released 100 us after the ramp) gave
these first codes at 10 nA; they were not repeated here.

.. list-table::
   :header-rows: 1

   * - corner
     - first code at 10 nA
     - settled code
     - first code within 6 LSB
   * - tt_1v20_27c
     - 13
     - 21
     - second frame, 160 us
   * - ss_1v08_0c
     - 7
     - 21
     - second frame, 163 us
   * - ff_1v32_70c
     - 18
     - 20
     - first frame

While the bias starts, VCG swings and the IIN cascode pulls IIN down with it.
Once VCG has recovered, the cascode is cut off until IIN catches up, and only
the photocurrent recharges the photodiode's capacitance, about 2.5 mV/us at
10 nA on 4 pF. At the first SIN window IIN is still rising, and the charge
that it takes from the photocurrent is missing from C1, so the code reads
low. At 480 nA IIN recovers within microseconds, which is why the powerup
bench, converting 480 nA alone, passes. Halving the largest step moved the
first codes by 1 LSB, so the time step is not the cause; a 100 us supply
ramp gave first codes within 1 LSB at both inputs, and a 10 us ramp failed
as the 1 us ramp does. The datasheet states the narrowing (section 4); no
change of the circuit was made.
