.. ----------------------------------------------------------------------------
.. latency_edge_offset.rst  latency bench missed the clock edge at ff
.. ----------------------------------------------------------------------------

Latency bench missed the rising clock edge at ff_1v32_70c
=========================================================

Symptom
-------
In the CI run of 62269ef (2026-12-22) the latency bench placed the VT(0)
event of its rising-edge input 0.771 ns before the edge at ff_1v32_70c after
its two tries, against the 0.5 ns of the latency_edge_offset row. The other
corners landed within 0.33 ns.

Cause
-----
The event moves by about 8 ns/nA, and its time in a conversion also moves by
a few tenths of a nanosecond with the simulator's time points, so a line
through two conversions can miss the window by that much.

Fix
---
The bench converts up to three more inputs nearer each edge, each from the
line through the two events nearest the edge, and stops as soon as both lie
within 0.5 ns. The bench's minutes were raised to 120 for the extra rounds.
