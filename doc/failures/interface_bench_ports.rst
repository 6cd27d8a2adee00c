.. ----------------------------------------------------------------------------
.. interface_bench_ports.rst  interface bench after the inverter crossings
.. ----------------------------------------------------------------------------

Interface bench lost its ports with the inverter crossings
==========================================================

Symptom
-------
With the crossings on sg13g2_inv_1, the interface bench stopped with
"2016 of 2142 cases could not be judged": in every case after SREF the
logic was not waiting in its phase (EN low or its ramp off).

Cause
-----
The bench copies the logic section of the top level word for word but
names its ports itself, as GIN1_L to FIRE_L with true polarity and with
GIN2 among them. The logic section now drives complements on GIN1_N to
FIRE_N and has no GIN2 crossing, so the bench's ports were left open and
its pedestal generator, fired by the FIRE net, never fired.

Fix
---
The bench takes the ports GIN1_N to FIRE_N without GIN2, loads each with
the A pin of sg13g2_inv_1 (2.9 fF), judges the complement of each
saved net and fires its pedestal on the inverted FIRE_N. In a scratch
run of 2026-12-22 (one ngspice run, 2142 cases) it found 0 unanswered
edges on the tapped top level and 43 with the planted fault that removes
the tap.
