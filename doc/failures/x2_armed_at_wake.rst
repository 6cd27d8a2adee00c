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
after arming (false_trips = 8, first = 20.9 ns against arming at 20 ns).

Cause
-----
The preamp sleeps in every event pulse, so that X leaves reset asleep, and X2
is armed as the VT pulse ends. EN and ARM therefore rise together at the
start of X2 (ARM reached half the supply 40 ps before EN in the conversion).
The comparator no longer holds its latch for a settling time after a wake,
as its first cut did for about 35 ns, and its latch and preamp come up from
sleep together, so the latch resolves the unsettled preamp and fires at
once. SREF and VT are armed a pedestal or more after their wake and are not
affected.

Status
------
Open. The logic follows the specified sequence, and its testbenches check
it. A fix needs one of three changes: the preamp stays awake through the VT
pulse (X then leaves reset awake), the comparator holds its latch after each
wake for its settling time, or X2 is armed later than the end of the VT
pulse, which changes the sequence of the imtick architecture, section 3.
