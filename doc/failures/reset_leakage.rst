.. ----------------------------------------------------------------------------
.. reset_leakage.rst  capacitor reset switches leak at ff_1v32_70c
.. ----------------------------------------------------------------------------

Reset switches leak at ff_1v32_70c
==================================

Symptom
-------
The steering bench shows that C1 and C2 lose 0.85 fC and 0.72 fC over a 5 us
hold at ff_1v32_70c (schematic, steering bench). The error budget allows about
0.1 fC, which needs an off current of about 20 pA.

Cause
-----
The reset nMOS sees zero gate drive when off. In this kit a longer sg13_lv_nmos
has a lower threshold (reverse short-channel effect), so lengthening it raises
the leakage. The tried options were the following (off current at
ff_1v32_70c, steering bench).

.. list-table::
   :header-rows: 1

   * - reset device
     - off current
   * - L = 1 um
     - 3.0 nA
   * - L = 8 um
     - 1.2 nA
   * - 0.15 um / 0.13 um (chosen)
     - 173 pA
   * - two in series, same on-resistance
     - 146 pA
   * - three in series, same on-resistance
     - 138 pA

Fix
---
Each reset is now a stack of two nMOS whose middle node is lifted to VDDA by a
weak pMOS while the reset is off. The device on the capacitor then sees a
negative VGS at every held level above about 0.15 V. The upper device is
0.3 um / 0.13 um and the lower one 1 um / 0.13 um, which keeps the discharge
time of the single 0.15 um reset (0.15 mV left of 0.4 V after 60 ns at
ss_1v08_0c, against 0.10 mV, in a scratch run of the two alone). The lift is
0.15 um / 2 um, so the little it conducts while RST falls through the overlap
of the two thresholds stays small.

The steering bench on imtick_core (schematic, second-cut comparator,
2026-12-19) gives the following figures. The row's hold is taken with the
comparator armed and C1 above C2, as a held capacitor sits in SREF, VT and
X2.

.. list-table::
   :header-rows: 1

   * - corner
     - C1 over 5 us at 0.39 V (row)
     - C2 near 0 V over 1.1 us
     - charge at reset release
   * - tt_1v20_27c
     - +0.031 fC
     - +0.0066 fC
     - -0.59 fC
   * - ss_1v08_0c
     - +0.039 fC
     - +0.0001 fC
     - -0.42 fC
   * - ff_1v32_70c
     - -0.020 fC (-0.85 fC before)
     - +0.34 fC (near zero before)
     - -0.72 fC (-0.18 fC before)

The price is the middle column. Near 0 V the middle node at VDDA drives the
upper device's drain, so a capacitor just released from reset gains charge,
about 300 pA at ff_1v32_70c. The longest such hold is Y during TV, at most
about 1.1 us, while X passes through the same levels at the start of its
ramp. The release charge is the same on both capacitors at every reset, so
only its mismatch reaches the code. The accuracy bench at ff_1v32_70c judges
what remains.

The comparator's input pair draws a gate current of its own. Armed, the
conducting side (C2 at 0.23 V here) gains 0.39 fC over 5 us at ff_1v32_70c
and 0.20 fC at tt_1v20_27c, which in SREF adds to the Iref ramp as a gain
error. Asleep, the pair draws 110 pA from a capacitor at 0.39 V at
ff_1v32_70c. The comparator sleeps only in CLEAR, SIN, TV, EXIT and IDLE,
where a capacitor either ramps, sits near 0 V or is held in reset.
