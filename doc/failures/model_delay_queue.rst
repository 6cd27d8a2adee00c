.. ----------------------------------------------------------------------------
.. model_delay_queue.rst  the model's logic delay moved four codes
.. ----------------------------------------------------------------------------

The model's logic delay moved four codes
========================================

Symptom
-------
With a logic delay of 2 ns, codes 196, 452, 708 and 964 of the real-number
model moved by 0.19 LSB in Verilator and not in Icarus (model tests,
2026-12-20).

Cause
-----
The model delayed each logic output with an intra-assignment delay
(x <= #d y). Verilator read the value of y when the delay ended rather than
when the assignment was made, so a clock edge 1.6 ns after an event reached
the analog side together with the event.

Fix
---
The delay line is a queue of timed values. A regression test converts near
those codes in both simulators, and 800 random conversions gave equal codes
in Verilator and Icarus.
