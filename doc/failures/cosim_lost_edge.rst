.. ----------------------------------------------------------------------------
.. cosim_lost_edge.rst  the cosimulated logic lost a comparator edge
.. ----------------------------------------------------------------------------

The cosimulated logic lost a comparator edge
============================================

Symptom
-------
In a whole conversion at 312.5 nA, trim code 16, tt_1v20_27c (extracted
core), the VT(0) event pulse crossed half the supply at 6.00046 us and CLK's
falling edge at 6.00050 us. EN stayed high and neither RST1 nor DIR moved, while
the SREF event before it was answered within 1.6 ns (scratch run to 6.3 us,
12 s of CPU, the case of the imtick design review, section Review of the
comparator's third cut, entries 34 and 45).

A scratch copy of the logic whose wrapper echoed EVENT and CLK on extra
outputs was run with CLK's falling edge at 6 us moved in 5 ps steps (31
conversions to 6.15 us). Three lost the event, each with the EVENT crossing
10 to 30 ps ahead of CLK's, and in each the echo of EVENT never reached the
analog side either. Rerun with a wrapper that also printed every input vector
that Verilator received, one of them printed the EVENT rise and then the CLK
fall, so the logic had taken the edge and its answer was lost on the way out.
The same sweep with EVENT and PEDESTAL on an adc_bridge of their own lost the
same three events, so the separate bridge of entry 34 only moved the
coincidence.

Cause
-----
XSPICE handles every event that falls before the end of the analog step
ahead of solving the step. An adc_bridge output comes 50 ps after the time
point at which its input crossed, so two inputs that cross at neighbouring
time points can both change within one later step. At the end of that step
d_cosim gives the logic each input time in turn and, when the step is shorter
than its delay, posts each run's outputs at once. The output flags of the
last run in the call replace those of the earlier ones, so an output that
changed only in an earlier run is never posted, although d_cosim records it as
posted and will not post it again (ngspice source, d_cosim code model,
functions run, advance and output). An EVENT rise followed in the step by a
CLK edge that moves FIRE loses EN, ARM, RST1, RST2 and DIR, and a CLK edge
followed by an EVENT edge loses the end of FIRE.

Fix
---
A dac_bridge (ATAP in cells/imtick.spice) listens to the four inputs of the
logic. It posts a breakpoint at every change of its input, and XSPICE then
ends the analog step at the first input change that it handles, so each call
of d_cosim holds one input time. Its ramps of 1 s load nothing. The bridge
thresholds and delays, the d_cosim card and the logic are unchanged. XSPICE
drops a breakpoint that lies within its minimum break of the present time
point, so an input change that close behind a time point would still share
its step. None of the input changes of the sweep below did.

The interface bench (scripts/interface_bench.py) puts one EVENT edge a few
picoseconds from a CLK edge in each of its 2142 cases: the rise and the fall,
at 21 offsets from -40 to +40 ps, at the falling edge after the phase is armed
(where FIRE falls after a TV edge), at the next rising edge and at a falling
edge a cycle later, in SREF and in every VT(k) and X2(k). A spare source with
a seeded corner near each case edge varies the simulator's steps there. The
bench was run on the interface before and after the fix, three ngspice runs
each, on 2026-12-21 (the cases of the two runs alike, seed 1). The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - EVENT edges not answered within 5 ns
     - 37 (19 rises and 11 falls at falling edges, 7 falls at rising edges)
     - 0
   * - FIRE pulses not ended at their falling CLK edge
     - 5
     - 0
   * - analog steps holding input changes at two times (from the crossings)
     - 139
     - 0
   * - accepted time points
     - 7,929,421
     - 8,239,035

After the fix each of the 79,545 changes of CLK, RST_N and EVENT in the sweep
sat on a time point of its own. The convert bench at tt_1v20_27c (signoff sim
in copies of the committed tree with and without the tap, one after the
other, extracted core) gave trim code 16 and code 511 in both, with 213,480
Newton iterations against 214,220.
The conversion of the symptom, at 312.5 nA and trim code 16, failed the
converter's event check without the tap ("unanswered rise at 6.0005 us") and
gave code 639 (-1.00 LSB, 28 cycles) with it. Its VT(0) event then rose at
6.00089 us, 0.39 ns after the edge, because the added time points move the
analog solution, so that run shows a whole conversion with the tap and not
the coincidence itself, which the bench covers. Each bench run took about
310 s of CPU in its three ngspice runs.
