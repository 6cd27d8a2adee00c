.. ----------------------------------------------------------------------------
.. x2_armed_at_wake.rst  X2 is armed as the preamp wakes
.. ----------------------------------------------------------------------------

X2 is armed as the preamp wakes
===============================

Symptom
-------
One conversion at 250 nA and trim code 16 at tt_1v20_27c on the schematic
core, with the separate wake and latch-arm outputs, gave code 597 against the
ideal 512 (2026-12-21). SREF and every VT ended at their crossings, but every
X2 event rose 2.3 ns after the VT pulse had ended, before the X2 ramp had
moved. The comparator bench at tt_1v20_27c on the schematic, which drives EN
and ARM from one source, counted 8 false trips in 8 cases, each about 1 ns
after arming (false_trips = 8, first = 20.9 ns against arming at 20 ns). The
bow bench, which replays the end of the VT pulse, fired about 0.7 ns after
the start of every X2 ramp at every held level (16 false trips at each
corner, schematic). On the first drawing of the third cut the comparator
bench's rearm cases 7 and 8 fired before their crossing at every corner
(extracted core).

A fault of the bow bench showed on the way: an X2 that ends at once gives an
error that grows in step with the charge time, which the end-point line of
the bow takes out (0.16 LSB at tt_1v20_27c with all 16 X2 ramps ending at
once). The bench therefore counts each pulse before its crossing as a false
trip and prints 99 for its bow figures whenever one occurs.

Cause
-----
The preamp sleeps in every event pulse, so that X leaves reset asleep, and X2
is armed as the VT pulse ends. EN and ARM therefore rise together at the
start of X2 (ARM reached half the supply 40 ps before EN in the conversion).
That comparator held its latch only while ARM was low, and three things fired
it at a wake. The detector's trip_n floated low while asleep, because its
feed switch was off, so the state latch read a trip the moment ARM rose. The
cross-coupled gain stage kept about 0.15 V of the last decision on one output
through the pulse and woke in the old direction. The cascode gate, passed by
an nMOS whose source sat on the cascode line near 0.5 V at ss_1v08_0c,
reached the line only some 90 ns after the wake, so the preamp came up last
(comparator bench, rearm case 7, schematic, ss_1v08_0c).

Fix
---
The comparator itself holds the latch for about 35 ns at ss_1v08_0c after
every wake: a second hold device on latchp is driven by the sleep line through
a 64 um rhigh and a 4 um by 4 um gate, so it releases once the stages have
settled, while SREF and VT, armed a pedestal after their wake, see no delay.
The detector's unit now feeds trip_n at all times, which costs nothing while
the latch is low. Two small nMOS clear the gain stage's outputs while asleep.
The cascode gate is passed by a pMOS, whose drive is largest when the gate is
far from the line, and pulled to VDDA by a weak pMOS. The comparator bench
with EN and ARM rising together after an event pulse (cases 7 and 8) now
trips at the crossing at every corner (35.6, 36.4 and 35.0 ns at ss_1v08_0c,
ff_1v32_70c and tt_1v20_27c, schematic, 2026-12-21), and the sequence stays
as the architecture states it.
