.. ----------------------------------------------------------------------------
.. oneshot_timer_mim.rst  a MIM timer capacitor broke the retrigger width
.. ----------------------------------------------------------------------------

One-shot timer capacitor as a MIM
=================================

Symptom
-------
To take PSP instances out of the one-shot, both of its MOS capacitors were
drawn as cap_cmim. With the timer capacitor XN6 as a MIM of 2.85 um by
2.85 um (12.6 fF, sized for the old width at tt_1v20_27c), a second TRIG 0 to
50 ns after a pulse changed the width by up to 1.00 ns at tt_1v20_27c and
1.44 ns at ss_1v08_0c, against 0.87 and 0.99 ns with the MOS capacitor. The
width at ss_1v08_0c rose from 67.66 to 72.95 ns (oneshot bench, signoff sim
at tt_1v20_27c and a copy of the deck run outside sign-off at ss_1v08_0c,
schematic, 2026-12-22).

Cause
-----
The MIM follows the kit's capacitor corner (1.1 times nominal at
ss_1v08_0c), which the MOS capacitor does not, so the pulse at ss_1v08_0c
ran 8 % longer. The MOS capacitor also loses capacitance as the timer falls
(12.8 fF at 1.2 V and 11.2 fF at 0.5 V at tt_1v20_27c), and with the linear
MIM the retrigger change rose by 14 % at tt_1v20_27c while the width moved
by 0.5 %. These runs did not separate how the capacitor's voltage
dependence moves the second pulse.

Fix
---
The timer keeps its MOS capacitor. Only the VBW capacitor became a MIM
(22 um by 22 um, 0.73 pF, the MOS capacitor's value at the VBW bias at
tt_1v20_27c). Against the MOS version it moved the width by at most
0.07 ns, the retrigger change by at most 0.01 ns and the kick on VBW by at
most 0.03 mV at every corner, and it did not stall the oneshot or
redundancy benches or the conversions at the three corners.

What the one-shot can give
--------------------------
The MIM takes two of the converter's 229 PSP instances and leaves its Newton
iterations as they were (55,938 against 55,880 at tt_1v20_27c, 250 nA, trim
code 16, 12.70 against 12.80 million instance-iterations, scratch runs of
2026-12-22, extracted core). With both one-shots replaced by ideal XSPICE
stand-ins in a scratch copy of the tree, only to bound the lever, the same
conversion took 47,329 iterations on 191 instances (9.04 million) and still
read 511. So a one-shot that cost nothing would save 15 % of the
iterations, about 330 a pulse, and most of its cost is Newton work and
rejected steps at its transitions (2,318 against 2,875 rejected points), not
accepted points. Changes of XP4, XP5, XP8, XN3, XN4, XN8, XN10, XN11 and the
output inverter moved the one-shot's own iterations by 5 % or less, or moved
its width, so no sizing was taken.
