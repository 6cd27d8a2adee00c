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

Status
------
Open. Both capacitors leak alike, so a comparison of C2 with C1 sees only their
difference. The accuracy bench at ff_1v32_70c shows what remains. A negative
off-drive would need a level the kit buffers do not give.
