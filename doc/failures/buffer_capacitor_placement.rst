.. ----------------------------------------------------------------------------
.. buffer_capacitor_placement.rst  buffer capacitors moved the latch routing
.. ----------------------------------------------------------------------------

Buffer capacitors in the latch row raised the reset leakage
===========================================================

Symptom
-------
In the CI run of 62269ef (2026-12-22) reset_leakage read 0.1086 fC at
ff_1v32_70c against its 0.1 fC, where the layout of 947d534 gave 0.0970 fC.
The devices on C1 and its coupling capacitances were the same in both
extractions, and the new extraction with XP40 and XP41 taken out by hand
still read 0.109 fC (steering deck of that run, ngspice alone).

Cause
-----
The buffer's gate capacitors XP40 and XP41 (failure note on the comparator
noise at the latch input) opened the latch row with a well and tap of their
own, which shifted every device of that row and moved its tracks. ARM then
ran beside the tail mirror's gate and coupled 1.35 fF to xcomp_bias, where
there had been none, and ARM to xcomp_arm_n rose from 0.85 to 3.55 fF. The kick
of ARM on the tail bias reaches C1 through the input pair's large gate.

Fix
---
XP40 and XP41 now close the pairs row, in a VDDA well of their own, and the
latch row's devices, tracks and risers are back where they were. Their gates
reach fastp and fastm over two tracks of the pairs row with an empty track
between them and midp, because adjacent tracks raised the fastp to fastm
coupling from 0.58 to 6.1 fF and comp_delay to 56.41 ns at ss_1v08_0c. With
the gaps the core's sign-off passes, ARM couples nothing to xcomp_bias, and
the signoff sim runs of 2026-12-22 on the extracted core gave reset_leakage
0.0970 fC at ff_1v32_70c, comp_noise_mismatch 89.56 uV rms (30 samples,
27 kHz to 1 GHz, comp_noise 77.94 uV) and comp_delay 53.42 ns at
ss_1v08_0c.
