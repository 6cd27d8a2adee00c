.. ----------------------------------------------------------------------------
.. x2_arm_with_wake.rst  the latch trips at once when X2 begins
.. ----------------------------------------------------------------------------

X2 trips at its start
=====================

Symptom
-------
The comparator bow bench replays the sequence of the logic at the end of the
VT event pulse, where EN and ARM rise together and Iref moves to the
capacitor that was reset in the pulse. At tt_1v20_27c (schematic) the latch
one-shot fired again about 0.7 ns after the start of every X2 ramp of the
first direction, at every held level from 13 mV to 0.44 V, long before the
crossing. In the converter such a pulse ends X2 at once. VT, where ARM rises
a pedestal after EN, gave crossing-to-pulse delays of 36.8 to 37.6 ns at the
same levels.

Cause
-----
While the comparator sleeps, the pull-up of the detector output trip_n is off
and trip_n floats near the middle of the supply (0.52 V just before the
wake). The slow inverter turns the stages on a few nanoseconds after EN
rises. When ARM rises at the same moment, the state latch is released while
trip_n still reads as a trip, and it sets before the detector is awake. The
previous bow bench, which tied ARM to EN, fired 0.7 ns after EN rose at
ff_1v32_70c in the same way.

Fix
---
The latch must be armed only once the detector is awake. In a scratch copy of
the bench at the lowest level (tt_1v20_27c, schematic), ARM rising 5 ns or
20 ns after EN at the start of X2 gave a pulse about 37.6 ns after the
crossing that the bench measured for the same times, close to the VT delay,
and ARM with EN gave the trip at once. Either the
logic raises ARM later than EN at the end of the VT pulse, or the comparator
holds trip_n high while it sleeps and releases the latch only after its own
wake. Both lie outside the benches, and neither is made yet.

An X2 that ends at once gives an error that grows in step with the charge
time, which the end-point line of the bow takes out (0.16 LSB at tt_1v20_27c
with all 16 X2 ramps ending at once). The bow bench therefore counts each
pulse before its crossing as a false trip and prints 99 for its bow figures
whenever one occurs.
