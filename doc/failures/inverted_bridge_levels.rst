.. ----------------------------------------------------------------------------
.. inverted_bridge_levels.rst  a dac_bridge with swapped levels steps at once
.. ----------------------------------------------------------------------------

Inverted bridge levels gave steps in place of ramps
===================================================

Symptom
-------
The crossings from the logic to the analog gates were to become single kit
inverters (sg13g2_inv_1), fed with the complement of each logic output. A
test deck drove the complement through a dac_bridge with out_low={vdd} and
out_high=0. Its output fell from 1.2 V to 0 in 3 ps, with t_rise and t_fall
of 100p and of 1n alike, where the same bridge with out_low=0 and
out_high={vdd} ramped over 100 ps and 1 ns as set.

Cause
-----
The bridge adds its ramp to the old level and clamps the result at the new
one. With out_low above out_high the first point of a rising input already
lies past out_high, so the output is clamped at once and moves between two
time points, however long the ramp is set. The edge into the inverter would
then be set by the step control.

Fix
---
The complement is taken in the logic itself. The control logic's ports carry
the complement of each gate (GIN1_N and the rest, with GIN2 held off at the
core and no port of its own), so its synthesised netlist and the routed block
drive the kit inverters with the levels that the simulation gives them. Each
port reaches its inverter through a dac_bridge with ordinary levels and a
200 ps ramp, which gives the inverter's output the edge of sg13g2_buf_1
within 10 ps at 20 fF at every corner (test deck of 2026-12-22). A first
cut took the complement with an XSPICE d_inverter of 0.5 ns in the top level
while the RTL still drove true levels, so the circuit that was simulated was
not the one that the flow would build (imtick design review, entry 51). That
inverter is gone, and a structural test of the top level fails if any XSPICE
gate or delay stands between the logic's outputs and the gates.

What the crossings gave
-----------------------
With GIN2 tied to VDDA and the eleven other crossings on sg13g2_inv_1, the
converter has 203 PSP instances in place of 229. The five accuracy inputs at
trim code 16 at the three corners gave the same fifteen codes as before,
and their instance-iterations fell from 12.06 to 10.24 million on average,
0.85 times (scratch runs of 2026-12-22, extracted core, the one-shot before
its MIM). reset_leakage at ff_1v32_70c read 0.09697 fC either way, also on a
copy of the steering bench driven as the new top level drives the gates.
