.. ----------------------------------------------------------------------------
.. logic_reset_edge.rst  logic missed a reset held from time zero
.. ----------------------------------------------------------------------------

Logic missed a reset held low from time zero
=============================================

Symptom
-------
In the first whole-converter run the first rising clock edge after reset started
SIN instead of CLEAR, so the frame was one cycle short.

Cause
-----
The control logic has asynchronous active-low resets, which the cosimulated
model evaluates only on a falling edge of RST_N. The testbench held RST_N low
from time zero, so no falling edge came and the registers kept their power-up
values.

Fix
---
The testbench (frame.spice) starts RST_N high and pulls it low at 20 ns, as a
power-on reset does, then releases it at 0.2 us. The first rising edge at
0.5 us is now the CLEAR edge.
