.. ----------------------------------------------------------------------------
.. oneshot_ready_limit.rst  a ready limit on the timer kicked the timer
.. ----------------------------------------------------------------------------

One-shot ready limit kicked the timer
=====================================

Symptom
-------
In a draft of the third-cut one-shot the timer capacitor was left out and the
limit that slows the fall of ready was gated by the timer instead, with the
area of the capacitor, so that one device did both jobs. At ff_1v32_70c the
timer rose from 0.477 V to 0.546 V within 1 ns just as the pulse ended. PULSE
fell to 0.62 V, rose again and fell for good 7 ns later, and its fall from
90 % to 10 % took 8.2 ns (scratch deck with a held TRIG and 0.05 ns steps,
run outside sign-off on 2026-12-21, schematic).

Cause
-----
The limit sat below the switch gated by PULSE, in triode with its channel
under the timer. When PULSE fell, the pull-up of ready turned on before the
switch turned off, and the node between switch and limit followed ready to
0.29 V. Half of the limit's channel capacitance lay between that node and the
timer, so the timer gained about 1 fC at the end of the pulse.

A ready limit gated from VDDA, the second cut's choice, avoided the kick but
needed a large ready capacitor, and the limit recharged its own channel at
every pulse. Together they drew 30 to 42 fC a pulse, and the one-shot then
drew more charge at ss_1v08_0c than the second cut (80 fC against 72 fC a
pulse in the same scratch deck).

Fix
---
The timer keeps its own capacitor, and nothing gated by the timer has a
terminal that moves during the pulse. Ready falls through a 1.5u x 2u device
on VBW, which carries 1.5 times the sink's current and needs no ready
capacitor beyond its wiring and gates. It sits below the switch, so its drain
moves only while ready falls, and it adds about 1.4 mV to the kick that one
pulse gives VBW at ff_1v32_70c. The pull-up of ready now draws 4 to 7 fC a
pulse.
