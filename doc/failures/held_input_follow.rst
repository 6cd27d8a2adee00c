.. ----------------------------------------------------------------------------
.. held_input_follow.rst  the held capacitor follows the ramping one
.. ----------------------------------------------------------------------------

Held capacitor follows the ramp
===============================

Symptom
-------
In the first whole-converter run at tt_1v20_27c, C1 rose by 5.8 mV while C2
ramped by 153 mV in SREF, although nothing charges C1 then. The comparator
bench measures the same follow: 5.4 % at tt_1v20_27c, 5.7 % at ss_1v08_0c and
4.8 % at ff_1v32_70c (schematic, comparator bench, follow_pct).

Cause
-----
The input pair (40 um by 0.5 um) has its wells on the tail, as the threshold
at 1.08 V and 0 C needs. Far from balance the tail follows the lower input,
so about 75 fF of gate-to-well capacitance couples the ramp into the floating
input.

Attempt
-------
A preamp with a 4 um by 0.15 um pair, resistor loads, cross capacitors that
cancel each gate's overlap to its drain, and a second gain stage cut the follow
to 0.07 to 0.17 % at the three corners (schematic, comparator bench), within a
3.3 uA supply and 47 ns of delay. Its input noise rose to 167 to 234 uV rms
(27 kHz to 1 GHz), against a limit of 100 uV, and its offset sigma to about
4.2 mV (40 samples at tt: 3.7 mV), which needs a pedestal of about 170 ns at
75.8 mV/us. A pair large enough for the noise row brings the follow back to
0.5 to 1 %.

Resolution
----------
A scratch sequence test (TV, VT, reset and X2 with ideal ramp sources) showed
that the far-from-balance follow of the first-cut comparator copies a residue
with a gain of 0.9996, not 1.05: the TV integration sees the same charge, and
with the wells on the sources it cancels. What remains is the near-balance
charge and the start state of X2. The first-cut comparator, which meets the
noise, delay and offset limits, is kept, and the accuracy bench is the judge of
what the follow costs. The small-pair design is kept aside as the second
attempt on this item.

The second cut replaced this comparator. Its preamp sleeps while EN is low,
so each input holds a charge set by its own voltage (failure note on the
comparator input charge).
