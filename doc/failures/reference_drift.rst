.. ----------------------------------------------------------------------------
.. reference_drift.rst  trimmed reference current drifted with supply
.. ----------------------------------------------------------------------------

Trimmed reference drifted with supply and with mismatch
=======================================================

Symptom
-------
At the ss process, trim code 16 moved Iref by -0.110 % from 1.2 V and 27 C
to 1.08 V and 0 C (reference bench, schematic), where the drift share of the
error budget allows 0.08 %. With mismatch the drift at ff_1v32_70c reached
0.15 % over eight samples.

Cause
-----
The main mirror was not the cause. At ss_1v08_0c its drain and that of the
pin diode sat within 1 uV of each other at every supply, so the mirror ratio
held. The pin itself sits one VSG below VDDA, and the bench reference had
1 Gohm in parallel with its ideal current. A 0.12 V supply step then moved
the pin current by 0.12 nA, which is 0.096 % of Iref. The mismatch part is
the threshold-induced error of the mirror chain, which the trim removes at
27 C and which then changes with gm/I.

Fix
---
The bench reference is now a 10 Gohm sink, the output resistance of a
cascoded 125 nA current source. The integrator's reference must offer at least
that, and the pin moves by about 150 mV from 1.08 V to 1.32 V. The pin diode,
the main mirror, the trim units and the bias mirrors on VBP are twice as long
(0.15 um x 40 um fingers, cascodes 20 um), which cuts the sigma of Iref at
code 16 from 0.41 nA to 0.25 nA at ff_1v32_70c. The cascode gate is unchanged,
because a lower VCP left the pin diode's cascode with 25 mV at ff_1v32_70c.

The reference bench (schematic, eight mismatch samples a corner, 2026-12-19)
now gives a worst drift of 0.079 % at ss_1v08_0c, 0.064 % at tt_1v20_27c and
0.056 % at ff_1v32_70c, against the project row's 0.08 %. The margin at
ss_1v08_0c is small.
