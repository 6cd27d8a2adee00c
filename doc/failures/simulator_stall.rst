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
PSP 103 is rebuilt from the kit's own psp103.va (``make osdi``, into
build/osdi/) with ngspice's limitlog at 1 V on Vgs, Vgd and Vsb, and the
project's runs outside sign-off first loaded it in place of the kit's build.
Its device currents equal the kit build's within 1e-6 (``make psp-check``),
but its bias point and codes do not: in the CI run of 2026-12-19 the IREF
pin lay 49 nV from the kit build's against a 25 nV bound, and the codes at 62.5 nA
and 400 nA were 126 and 818 against 122 and 819 (schematic, tt_1v20_27c).
Both cases stay in the check as listed misses. The circuit's own timing was
made robust at the same time (failure note on the one-shot window). The
converter runs at reltol 1e-4 with gear integration and xtrtol 3 at the
default chgtol, and the one-shot deck at chgtol 1e-15 (failure note on the
comparator step sensitivity).

The table gives the whole conversions at tt_1v20_27c (trim code 16, 10 to
480 nA, schematic, cosimulated, outside sign-off, 2026-12-19) that chose the
setting.

.. list-table::
   :header-rows: 1

   * - PSP build
     - options
     - passed
     - codes against reltol 1e-6
   * - limited
     - reltol 1e-4, gear
     - 5 of 5
     - equal at every input
   * - kit
     - reltol 1e-4, gear
     - 4 of 5
     - equal where it ran; 480 nA stalled at 9.96 us
   * - limited
     - reltol 1e-4, trapezoidal
     - 1 of 2
     - 515 against 514 at 250 nA; 10 nA stalled at 2.70 us
   * - limited
     - reltol 1e-4, gear, chgtol 1e-13
     - 0 of 5
     - every run stalled between 3.6 and 10.5 us

Limiting does not cure every stall. The stalled runs above end with ngspice's
message that limitlog received a NaN, so some iterate is still not a number
when the step is loose. A scratch build that limits the two junction voltages
as well passed the chgtol 1e-13 run at 125 nA, but that setting moved its code
by 2 LSB, so the build keeps the three limits that were asked for and the
setting stays at the default chgtol.

Sign-off cannot use the project's build. It writes a start-up file that loads
every kit build first and then the builds listed in [spice] osdi, and ngspice
keeps the first of two builds of one model, so the kit's is the one used. A
scratch build whose Vgs carried a 0.3 V offset, listed in [spice] osdi, left
every figure of the reference bench unchanged. The sign-off benches therefore
run the kit's build at the same setting, and a conversion that stalls with it was
repeated with xtrtol at the XSPICE default, then with chgtol 1e-15, then at
reltol 1e-5, until the change in the next section. Only runs that load the kit's build first repeat, and the benches
print how many repeats they needed. Largest steps of 13 ns and 7 ns were the
first repeats, until a conversion on the extracted core (400 nA, trim code 16,
tt_1v20_27c, the sweep run of 2026-12-19) stalled at 13.0, 14.1 and 13.6 us
with largest steps of 20, 13 and 7 ns. The same deck passed with each of the
three repeats above and gave code 820 with every one (scratch runs).

Where the stalls fall on the extracted core
-------------------------------------------
In the CI run of 2026-12-19 (commit a20f3a5, largest step 20 ns) 53 of 236
first conversions of the command benches stalled: 48 of 178 in the accuracy
bench, whose mismatch samples at ff_1v32_70c stalled in 2 to 5 of their 9
conversions, 2 of 24 in the latency bench, 2 of 15 in the convert bench and 1
of 18 in the trim bench. Every stall ended at the same smallest step, 2.5e-20 s,
and 62 of the 65 stall messages of that run name no node ("cause
unrecorded"); the other three name vdda. The saved vectors of stalled scratch
runs (2026-12-20) end as the comparator decides: the supply current rises by
1 to 2 uA within a few nanoseconds while OUT is still low, about 40 ns after
the capacitors crossed. One stall fell at the end of an event pulse. From the
last accepted point every step down to the smallest failed, and itl4 at 40 in
place of 10 stalled at the same time point, so more Newton iterations do not
help there. Largest steps of 10 ns stalled 5 of 16 decks that had stalled
in CI and 2 of 3 that had not; 5 of 6 of them then passed at 8 ns, and the
sixth (400 nA, trim code 16, sample 4 at ff_1v32_70c, at 1.2 V and 27 C)
stalled at 20, 10 and 8 ns.

Since a stall hangs on where the time points fall, the first repeat is now a
conversion at a largest step of 8 ns in place of 10 ns, which costs about as
much as the first try, where a repeat at the XSPICE default of xtrtol cost
about half as much again. The second and third repeats are the default
xtrtol and chgtol 1e-15 as before. The codes of the repeated decks equalled
those of the CI repeats at the default xtrtol, or lay 1 LSB from them in one of
five (scratch runs). Its cause at the comparator's decision is not found.

In the CI run of 2026-12-20 (commit 5743a50, largest step 8 ns) 42 of 231
first conversions of the command benches stalled (38 of 173 in the accuracy
bench), and 18 of those 42 stalled again at 6 ns and passed at the default
xtrtol; none needed the third repeat. A first repeat at the default xtrtol,
which stalled again in 2 of 50 repeats in the run before, may cost less than
the 6 ns repeat over a whole run; that was not tried.

The repeats now start at the default xtrtol, because in that run every one of
the 18 conversions that stalled again at 6 ns passed at the default xtrtol,
at about 1.6 times the CPU of a conversion.

A conversion of mismatch sample 3 at tt_1v20_27c (250 nA, trim code 16) that
stalled at 10.652 us in the CI run of a2f549e stalled at the same time point in
a scratch rerun of the same deck (extracted core, 2026-12-20). Its last accepted points show the comparator's
latch (latchp) rising and the detector output trip_n falling through 0.86 V,
so the state latch behind it is about to flip. The step at the stall,
1e-20 s, is an eighth of the smallest step (1e-11 of the largest), which is
the cut that follows a Newton failure, and no node failed the convergence
test, hence "cause unrecorded". itl4 at 2 and at 50, set in the netlist,
gave the same 4358 time points and the same stall, so the transient's
iteration limit does not act in these runs either. The device that keeps the
iteration from converging at that step is not found.

The project's own runs load the kit's build as well. With the drawn core
extracted, the limited build failed the operating point of the whole
converter at the ss process, 1.2 V and 27 C: ngspice reported that its
limiting function received NaN, fell back to a transient operating point, and
the bias, whose VBP node carries about 20 pF, was still settling 8 us later.
The pedestal one-shot's sink then ran too weak to end its pulse, and the
conversion overflowed to 1023. The kit's build found the operating point by
gmin stepping and gave code 780 at trim code 24 in the same run. The limited
build is kept with its test (``make psp-check``), which covers the schematic.

The first cut's note blamed the cap_cmim decoupling of VCG; the runs above
show that MOS and MIM decoupling both stall at reltol 1e-3 and 1e-4. VCG and
VBW keep their MOS capacitors, which take a fifth of the area.

Why the limited build does not give the kit build's codes
---------------------------------------------------------
Scratch runs of 2026-12-20 (schematic, tt_1v20_27c, trim code 16, the CI
setting, largest step 8 ns, kit's build unless named) give the following.

* The two builds' terminal capacitances agree to the nine digits that the
  run writes, at six gate biases from 0 to 1.2 V (AC at 1 MHz on the device
  deck). The check now has this case beside the device currents.
* openvaf run on the kit's psp103.va unchanged, with the flags of
  ``make osdi``, gives the kit build's 62.5 nA conversion bit for bit: the
  same 12,330 saved time points and code 127.
* A third limited build, which limits Vds itself in place of rebuilding it
  from the limited Vgs and Vgd, gave code 126 at 62.5 nA, and its operating
  point already lay 7.5 nV from the kit build's at one saved node. So a
  limited build takes another Newton path from the operating point on,
  where its limiting acts or its compiled code orders the sums otherwise;
  which of the two it is was not found.
* The kit's build at reltol 1.001e-4 in place of 1e-4 gave codes 128 and 819
  against 127 and 820 at 62.5 and 400 nA (one conversion of each setting
  stalled and was repeated at the default xtrtol).

Three limited builds have been tried: Vgs, Vgd and Vsb (``make osdi``);
those and the two junction voltages (the scratch build above); Vgs, Vds and
Vsb. The first gives the kit build's device currents and capacitances, and
its codes differ from the kit build's as any change of the Newton path moves
a code at this setting: by 1 LSB for a 0.1 % change of reltol, by 2 LSB for
that build, by 1 LSB for the third. Equal codes would need a build whose
limiting never acts. The check kept its code and bias-point comparisons as
listed misses (pending row psp_limited_build). After the one-shot's third cut
and the new reset, both builds gave codes 126 and 820 at 62.5 and 400 nA
(make psp-check in the CI run of ce030fc, schematic, tt_1v20_27c), so the code
comparison was a plain case again, and the bias point (IREFO 48 nV apart
against 25 nV) stayed a listed miss. With the comparator's third cut at the
4 ns step the limited build gave 128 against the kit build's 129 at 62.5 nA
(820 for both at 400 nA, CI run of 0c14e3b), which failed make test, so the
code comparison is a listed miss once more.
