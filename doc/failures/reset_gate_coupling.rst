.. ----------------------------------------------------------------------------
.. reset_gate_coupling.rst  RST1 coupled into C2 in the drawn steering
.. ----------------------------------------------------------------------------

RST1 couples into C2
====================

Symptom
-------
The extraction of the drawn core with the second-cut resets (signoff extract
signoff/core.toml imtick_core, 2026-12-21) put 0.084 fF between RST1 and C2,
more than the 0.061 fF between each reset gate and its own capacitor, and
0.046 fF between C2 and the middle node of the C1 reset. The steering bench
on that extracted core, with both resets released together, gave release
charges of -0.395 fC and -0.458 fC at tt_1v20_27c, -0.258 fC and -0.309 fC
at ss_1v08_0c and -0.507 fC and -0.579 fC at ff_1v32_70c on C1 and C2. A lone
RST1 edge, as when X is C1 and its reset pulse ends a VT, moves the held C2
by about 0.1 fC.

Cause
-----
Both gate rails enter from the west, and the C2 drain rail leaves to the
east over the C1 reset. The RST1 rail therefore ran under the C2 rail for
8 um, 4.3 um below it on the same layer, and the Metal3 risers of the C1
lift (RST1 and the middle node) crossed the C2 rail on their way to the
well. With the risers gone, a trial placement of the C1 reset 4 um further
east raised the coupling from 0.035 fF to 0.076 fF, so the parallel run of
the two rails was the larger part.

Fix
---
A VSS rail on Metal2, 0.2 um wide, lies between the gate rails and the reset
devices and is tied to the substrate ring at both ends. The resets no longer
have risers to the well (Reset switches leak at ff_1v32_70c, Fix), and the C1 reset sits 7 um
east of the C2 reset, 1 um further than before. The extraction now lists
0.020 fF between C1 and RST1, 0.016 fF between C2 and RST2 and 0.006 fF
between C1 and RST2, and no coupling between C2 and RST1 or between either
capacitor and the other reset's middle node. The release charges in the
steering bench on the extracted core are equal within 0.012 fC at every
corner (Reset switches leak at ff_1v32_70c, Fix).
