.. ----------------------------------------------------------------------------
.. simulator_stall.rst  whole-converter transients stopped with a time step
..                      too small
.. ----------------------------------------------------------------------------

Whole-converter transients stalled
==================================

Symptom
-------
The whole-converter transient at tt_1v20_27c stopped with "Timestep too
small" in most runs, at a time that moved with the largest time step. The node
that ngspice named was nearly always vdda, the first node of the deck, so the
name told nothing.

What was run
------------
Each line below is a set of runs of the same circuit (B one-shot, MOS
decoupling) that differ only in the largest time step, so each run meets the
events at other time points. The replay runs drive the crossing buffers from
the logic waveforms of one frame (125 nA) as piecewise-linear sources, without
the cosimulated logic; the cosimulation runs are whole conversions.

.. list-table::
   :header-rows: 1

   * - runs
     - options
     - passed
   * - replay, 8 steps from 2 to 20 ns
     - reltol 1e-3, gear
     - 3 of 8
   * - replay, 8 steps from 2 to 20 ns
     - reltol 1e-4, gear
     - 1 of 8
   * - replay, 7 steps from 3 to 20 ns
     - reltol 1e-3, trapezoidal
     - 1 of 7
   * - replay, 7 steps from 3 to 20 ns
     - reltol 1e-4, trapezoidal
     - 0 of 7
   * - replay, 8 steps from 2 to 20 ns
     - reltol 1e-3, linear capacitors in place of the three MOS capacitors
     - 5 of 8
   * - replay, 8 steps from 2 to 20 ns
     - reltol 1e-3, cap_cmim in place of them
     - 0 of 8
   * - replay, 8 steps from 1.1 to 1.9 ns
     - reltol 1e-3, trapezoidal
     - 3 of 8
   * - cosimulation, 10 to 480 nA, 20 ns step
     - reltol 1e-4, gear
     - 0 of 8
   * - cosimulation, 10 to 480 nA, 20 ns step
     - reltol 1e-5, gear
     - 8 of 8

A single one-shot with ideal supplies and bias stalled as well, in 5 of 24
runs with largest steps from 1 to 20 ns at reltol 1e-3, and an inverter chain
of the same devices in none. On that one-shot, itl4 from 1 to 100 and trtol 7
gave the same stalls at the same times, so neither option acts here; the same
one-shot passed its first trigger and pulse end with largest steps of 100 ps,
10 ps and 1 ps.

Cause
-----
The stalls fall where a regenerative loop switches inside a long step: the
end of a one-shot pulse, a comparator decision, a capacitor reset or a
crossing buffer's edge. The same circuit passes each point with 1 ps steps.
ngspice's step control rejects the long step and retries shorter ones; the
kit's MOS models are compiled Verilog-A, whose retry starts from the last
iterate of the rejected step rather than from the last accepted point, and
the retries never recover. This is an explanation read from the simulator's
source, not a proof.

Fix
---
The sign-off configuration sets reltol = 1e-5 with gear integration. The
tighter tolerance makes the step control shorten the step before each
regenerative edge instead of across it. A conversion costs about 180 to
200 s of CPU in the test set above (schematic, cosimulation at
tt_1v20_27c), and 220 to 260 s in the sign-off benches of the CI run of
2026-12-19, where every conversion passed on its first attempt.
A stalled conversion is repeated with a largest step of 13 ns and then 7 ns,
and the benches print how many repeats they needed.

The first cut's note blamed the cap_cmim decoupling of VCG; the runs above
show that MOS and MIM decoupling both stall at reltol 1e-3 and 1e-4. VCG and
VBW keep their MOS capacitors, which take a fifth of the area.
