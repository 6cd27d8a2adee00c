.. ----------------------------------------------------------------------------
.. complement_operating_point.rst  logic outputs at 0 before the first step
.. ----------------------------------------------------------------------------

The complement ports started every conversion with the bias off its point
=========================================================================

Symptom
-------
With the complement of each gate moved into the control logic, the first
conversions at tt_1v20_27c read far from their codes. At 375 nA the trim
codes 0, 8 and 24 gave 709, 671 and 607 where the circuit before the change
gave 802 at code 8, the production trim clamped at code 0, and 250 nA read
48 LSB low (signoff sim signoff/imtick.toml convert, 2026-12-22, extracted
core). The gates moved as before after the reset, but VBN wandered between
0.216 and 0.232 V over the first microseconds, against a steady 0.22378 V,
and C2 rose by 24 mV during SIN where it had risen by 12 mV.

Cause
-----
d_cosim sets every output to 0 when it starts and posts the logic's values
only after its first step, about 1 ns into the run, so the operating point
is solved with every port of the logic low. With true-level ports that put
every gate low, which leaves both currents a path. With the complement
ports it puts every gate high: the Iin and Iref branches and their ground
branches are all off, the resets are on and the comparator is awake. The
photodiode node and the reference output then sit far from their working
levels at the operating point, and once the reset state takes over, the
bias nodes, which carry about 20 pF of mirror gate at 125 nA, take tens of
microseconds to settle. Delaying the logic's outputs by another 0.5 ns
moved no code, so the timing of the gates was not the cause.

Fix
---
The frame holds the six gates that the logic's reset drives low (GING, GRFG,
DIR, EN, ARM and FIRE) at 0 V for the operating point alone (.ic), so the
operating point is the converter in reset. The kit inverters drive them
high for the first nanosecond of the run, until the logic's first step.
On the same deck the change gave code 803 at trim code 8 and 375 nA against
802 before the change, and VBN stayed within 30 uV of its point. The
power-up bench is not affected, because its supplies start at 0 V.
