.. ----------------------------------------------------------------------------
.. logic_power_stall.rst  the power bench's logic run stalled
.. ----------------------------------------------------------------------------

The power bench's logic run stalled
===================================

Symptom
-------
With the clock-gated logic (420 kit cells), the power bench's run of the
logic alone on kit transistors stopped with "Timestep too small" half a
nanosecond after an EVENT fall, at reltol 1e-3 with largest steps of 100 and
50 ns (signoff sim of the power bench, 2026-12-20). In the CI run of a2f549e
the same run stalled and its repeat at reltol 1e-4 read 1.52 uW.

Cause
-----
The kit's PSP 103 has no voltage limiting, and the stall falls at one logic
edge (failure note on the simulator stall). The first cut of the logic also
read 13 % higher at reltol 1e-3 (3.01 uW) than at 1e-4 (2.66 uW), so the
looser setting was not a settled figure either.

Fix
---
The logic run goes at reltol 1e-4 and repeats a stall with chgtol 1e-15, and
the bench prints its repeats (logic_spice_retries). The power bench's minutes
were raised to 100 for the slower run. The figure was not compared at 1e-5.
