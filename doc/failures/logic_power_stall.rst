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

Stall at the reset edge
-----------------------
In the CI run of 0e1475c the logic run stalled at 20.6 ns, 0.6 ns after RST_N
fell, and its repeat at chgtol 1e-15 took the bench to 1332 s of CPU, the last
bench of that run to end. The run started with RST_N high, as the frame does
for the cosimulated logic, whose reset acts on a falling edge. The kit cells'
flip-flops then start from an operating point that gmin stepping could not
find (source stepping did), and the reset edge that followed stalled the run.
The kit cells take their reset by its level, so RST_N is now low from the
operating point on. On the stimulus of that CI run (tt_1v20_27c, scratch runs
of 2026-12-22) the run no longer stalled and read 1.6214 uW at reltol 1e-4 in
541 s of CPU, against 1.6076 uW for the repeat at chgtol 1e-15 in CI. With the
reset low from the start and chgtol 1e-15 the same run read 1.6073 uW in
908 s, so the reset moved the figure by 0.02 % and the charge tolerance by
0.9 %. The falling-edge run needs nothing from the frame, so it now runs
beside the frame's conversion and the logic run, and the power bench at
tt_1v20_27c took 1004 s of CPU with no repeat (signoff sim of 2026-12-22).
