# imtick

imtick is a 10-bit current-input analog-to-digital converter hard block for IHP SG13G2 at 1.2 V. It converts a photodiode current of 0 to 500 nA into a code once per frame of 37 cycles of a 1 MHz clock (27.03 kS/s), within 16 uW. It is the light-channel converter of an optical sensor chip.

The conversion is time-domain and algorithmic. In a dual-slope phase C1 integrates the input current for one clock period, and C2 ramps with the reference current Iref = 125 nA until the comparator sees it cross C1. The clock edges counted during that ramp give the two MSBs. Each of eight iterations then turns the time from the comparator event to the next clock edge into a voltage, copies it onto the other capacitor and ramps the first capacitor again to the copy, which doubles the residual. The capacitor roles alternate from one iteration to the next, so the comparator's delay and offset, the reset pulse and the logic delay cancel to first order, and the digits (0, 1 or 2) are redundant and rebuilt exactly by the logic.

## 1. Block diagram

```
            VDDA                                             VDDD
             |                                                 |
  IREF --[imtick_bias]--VBP/VCP--[imtick_reference]--IREFO     |
             |  VBN VBW VCG         TRIM4..0            |      |
             |                                          v      |
  IIN ---(VCG cascode)-+-------------------------------------+ |
                       | imtick_core (drawn)                 | |
                       |  [imtick_steering: Iin and Iref to  | |
                       |   C1, C2 or VSS, resets]            | |
                       |  [imtick_capacitors: C1, C2 1.5 pF] | |
                       |  [imtick_comparator: INP = C2,      | |
                       |   INM = C1, DIR, EN, ARM]           | |
                       +------------------+------------------+ |
                                          | COMPOUT            |
                          [imtick_oneshot] latch     [imtick_oneshot] pedestal
                                  | EVENT                ^ FIRE  | PEDESTAL
                          [imtick_control (SystemVerilog, d_cosim)]---- DOUT9..0, VALID
                                  ^ CLK, RST_N
```

Every crossing from the logic to the analog gates that moves is one kit inverter (sg13g2_inv_1) on VDDA, on transistors. The control logic's ports carry the complement of each gate (GIN1_N, GING_N and the rest), so the RTL, the synthesised gate netlist and the routed block drive the levels that the inverters take in simulation, and a dac_bridge with a 200 ps edge is the only element between each cosimulated output and its inverter (structural test tests/test_top_level.py). GIN2, which stays off, is tied to VDDA at the core and has no port. The pins and one-shot pulses into the logic carry the logic's input load, the A pin of the input buffer that the flow places on each port (2.3 fF), and the logic reads them through XSPICE bridges at half the supply. The drawn core imtick_core holds the steering network, the capacitor pair and the comparator with their wiring. It is drawn by layout/imtick_core.py from the kit's PCells (plan view in doc/imtick_core.png, 33,332 um2), and sign-off simulates Magic's extraction of its layout, with capacitance only, after scripts/merge_extracted.py has written each set of parallel fingers as one device with their count as m and removed the shorted dummies.

The comparator's preamp and its latch have controls of their own. EN wakes the preamp at the TV edge, a pedestal before the VT ramp, and at the end of the SIN pedestal, a clock period before SREF, and the preamp sleeps in every event pulse, so each capacitor leaves reset while it sleeps (C2 now at the SIN edge). ARM arms the latch at each ramp's start. At the start of X2, where EN and ARM rise together as the event pulse ends, the comparator holds its latch for about 35 ns at ss_1v08_0c by itself. The preamp's tail is a mirror of 64 units under a cascode in weak inversion whose gate, not the current path, is switched for sleep, so the tail current moves by at most 0.53 % from 5 mV to 0.395 V of common mode (comparator_tail bench, extracted core).

## 2. Results

The converter's rows are listed in the following table, from the CI run of 2026-12-22 on a fresh clone of commit 69e9be3 (`.ci/run` with an empty HOME, 36 minutes on 8 cores, exit 0). Every transistor row is judged with imtick_core from its layout, extracted with capacitance only and its parallel fingers merged, and with the bias, the reference and the one-shots as hand-written SPICE; the logic is cosimulated. The model rows are judged on the real-number model, fitted at each corner from block benches on the same netlists. The worst value over the corners and samples is given with where it fell, and with the least and greatest value where they differ, as sign-off wrote them. The one row that failed stands in signoff/pending with its recorded attempts.

| row | worst figure, where | status |
|---|---|---|
| convert_typical | 1 LSB (at most 6) at tt_1v20_27c | met |
| convert | 2 LSB (at most 6) at ff_1v32_70c; 1 to 2 | met |
| code_error | 2.04 LSB (at most 6) at ff_1v32_70c; 1 to 2.04 | met |
| code_error_mismatch | 2.96 LSB (at most 6) at tt_1v20_27c sample 8; 0.52 to 2.96 | met |
| conversion_cycles | 29 cycles (at most 36) at tt_1v20_27c | met |
| fs_error | 2.04 LSB (at most 4) at ff_1v32_70c temp=27 vdd=1.2; 1.04 to 2.04 | met |
| comp_delay | 56.364 ns (at most 60) at ss_1v08_0c temp=70; 46.89 to 56.364 | met |
| comp_noise | 77.944 uV rms (at most 100) at ff_1v32_70c; 48.084 to 77.944 | met |
| power | 12.174 uW (at most 16) at tt_1v20_27c | met |
| inl | 0.15932 LSB (at most 2) at ff_1v32_70c; 0.10627 to 0.15932 | met |
| model_agreement | 2 LSB (at most 2) at tt_1v20_27c | met |
| logic_bench | 0 (at most 0) at tt_1v20_27c | met |
| logic_reset | 0 (at most 0) at tt_1v20_27c | met |
| flow_setup | 48.426 ns (at least 0) at tt_1v20_27c | met |
| flow_hold | 0.1754 ns (at least 0) at tt_1v20_27c | met |
| flow_route | 0 (at most 0) at tt_1v20_27c | met |
| latency_code_error | 2.1707 LSB (at most 6) at ff_1v32_70c; 1.0436 to 2.1707 | met |
| latency_edge_offset | 0.4715 ns (at most 0.5) at ff_1v32_70c; 0.33757 to 0.4715 | met |
| powerup_time | 127 us (at most 140) at tt_1v20_27c; 125 to 127 | met |
| powerup_settle | 81.468 us (at most 100) at ss_1v08_0c; 79.167 to 81.468 | met |
| overrange_code | 0 codes (at most 0) at tt_1v20_27c | met |
| trim_range | 0 (at most 0) at tt_1v20_27c | met |
| comp_delay_mismatch | 76.487 ns (at most 50) at ss_1v08_0c, 3sigma of 16 samples; 38.168 to 76.487 | missed |
| comp_bow | 0.37322 LSB (at most 0.5) at ff_1v32_70c; 0.24635 to 0.37322 | met |
| comp_tail_change | 0.52843 % (at most 1) at ss_1v08_0c; 0.33299 to 0.52843 | met |
| comp_false_trips | 0 trips (at most 0) at ss_1v08_0c sample 1 | met |
| comp_trip_sigma | 0.55492 mV (at most 0.9) at ss_1v08_0c, sigma of 16 samples | met |
| comp_trip_point | 1.7554 mV (at least -2.7, at most 2.7) at ss_1v08_0c, 3sigma of 16 samples; -1.5741 to 1.7554 | met |
| comp_trip_late | 0.2066 mV (at least 0) at ss_1v08_0c | met |
| comp_noise_mismatch | 89.562 uV rms (at most 100) at ff_1v32_70c sample 13; 71.455 to 89.562 | met |
| redundancy_margin | 227.8 ns (at most 260) at ff_1v32_70c, 3sigma of 16 samples; 170.76 to 227.8 | met |
| cosim_code | 0 (at most 0) at tt_1v20_27c | met |
| iin_swing | 16.058 uV (at most 60) at ff_1v32_70c; 10.742 to 16.058 | met |
| iin_branch_step | 1.3657 uV (at most 60) at ff_1v32_70c; 0.026058 to 1.3657 | met |
| sin_step_charge | 0.060612 fC (at most 0.15) at ss_1v08_0c; 0.058464 to 0.060612 | met |
| reset_leakage | 0.096972 fC (at most 0.1) at ff_1v32_70c; 0.05447 to 0.096972 | met |
| reference_drift | 0.078048 % (at most 0.08) at ss_1v08_0c sample 5; 0.016787 to 0.078048 | met |
| trim_step | 0.5556 % (at most 0.57) at ff_1v32_70c; 0.55549 to 0.5556 | met |
| oneshot_width | 71.825 ns (at most 100) at ff_1v32_70c; 67.665 to 71.825 | met |
| oneshot_held | 1 pulses (at most 1) at tt_1v20_27c | met |
| oneshot_missing | 0 pulses (at most 0) at tt_1v20_27c | met |
| pedestal_width_change | 0.5081 ns (at most 1) at ff_1v32_70c; 0.3134 to 0.5081 | met |
| event_lost_edges | 0 edges (at most 0) at tt_1v20_27c | met |
| fire_lost_edges | 0 edges (at most 0) at tt_1v20_27c | met |
| interface_cases | 2142 cases (at least 2142) at tt_1v20_27c | met |
| interface_shared_steps | 0 steps (at most 0) at tt_1v20_27c | met |
| logic_falling_edge | 0 edges (at most 0) at tt_1v20_27c | met |
| fs_error_untrimmed (reported) | -1.04 LSB (no limit) at tt_1v20_27c temp=27 vdd=1.2; -2.04 to -1.04 | reported |
| power_stretch (stretch) | 12.174 uW (at most 8) at tt_1v20_27c | missed (stretch) |
| dnl (stretch) | -0.18745 LSB (at least -0.5) at ff_1v32_70c; -0.18745 to -0.061467 | met (stretch) |

In that run the production trim kept code 16 at every nominal corner and on samples 1, 2, 6 and 7, code 15 on samples 3, 4 and 8 and code 17 on sample 5. The accuracy bench's model error was 2 LSB at every corner, the limit of model_agreement. The power bench read 10.54 uW analog (the photocurrent included) and 1.63 uW logic, 12.17 uW in all, with the comparator awake for 51.0 % of the frame at 500 nA. The logic figure, and so the total, covers the frame's first 8 us alone, where the logic draws less than over the whole frame. comp_delay and core_delay are judged at 0 and 70 C at each corner's process and supply, and both bind at ss process, 1.08 V and 70 C (56.36 ns, extracted core). The drawn core's own configuration (signoff/core.toml) ended SIGNOFF PASS in the same run: no DRC violation, LVS matched, and core_delay 46.89 to 56.36 ns over the corners and both temperatures. The four planted faults of signoff/imtick.toml and the layout fault of signoff/core.toml were caught. In make psp-check the project's limited PSP build missed the kit build's bias point by 27.5 nV at IREFO against 25 nV, and its codes were 128 and 820 at 62.5 and 400 nA against the kit build's 129 and 820, both listed misses (pending row psp_limited_build), so make test exited 0. The datasheet (doc/datasheet.rst) was written by make datasheet from that run's results, and names its commit.

## 3. Use

From a fresh clone, the first command installs the Python packages (requirements.txt) and runs the production trim and one conversion at typical on transistors, and the second passes the tests as CI does.

```
python3 -m pip install -r requirements.txt && make sim
make test
```

From a fresh clone of 0402c90, `make sim` at its defaults took 139 s of wall time on two cores, its build of the logic and the drawn core included (four conversions, 2026-12-22). Ctrl-C stops every ngspice run of make sim, which ends with the line `make sim: interrupted`. `make test` needs every tool below and took 36 minutes on 8 cores in the CI run of 69e9be3. `.ci/run` runs it after installing what it can (system packages and Python packages) and checking that the rest is there. Each make target that imports a Python package checks for it before it starts and names the one that is missing.

The tools that the project needs are ngspice 45 with its shared library, OpenVAF, Verilator 5, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME` with its ihp-sg13g2 platform, KLayout with its Python module, Python 3.11 with NumPy and Matplotlib, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

The commands are listed in the following table. Every whole-converter command runs on the extracted core, as sign-off simulates it, and runs up to JOBS conversions at once (4 unless given), each a batch ngspice run on one thread.

| command | what it does |
|---|---|
| `make sim` | the production trim at 27 C, then one conversion; prints a line as each conversion ends, then the trim code and the code (defaults CORNER=tt_1v20_27c IIN=250n) |
| `make sim CORNER=ss_1v08_0c IIN=480n` | the same at another corner and input |
| `make trim` | the production trim at 1.2 V and 27 C; writes the trim code to build/trim_code |
| `make test` | the Python tests and the RTL test, then `signoff run` on every configuration in signoff/ with the PSP build check beside it, then `make datasheet` |
| `make core-gds` | draws build/layout/imtick_core.gds from layout/imtick_core.py |
| `make core-layout` | draws the core, runs its sign-off (signoff/core.toml), extracts it, and converts 250 nA at tt_1v20_27c after the trim |
| `make tolerance` | the five accuracy inputs and two latency inputs (221.1 and 345.9 nA) at the CI setting and at reltol 1e-6, every corner; writes doc/records/tolerance.rst |
| `make sweep CORNER=...` | 18 inputs from 2 to 499 nA after the production trim; writes doc/records/sweep_CORNER.rst |
| `make speed` | one conversion at each corner at the first circuit's setting and at the CI setting side by side; writes doc/records/speed.rst |
| `make oneshot-tolerance` | the one-shot deck at both settings, every corner; writes doc/records/oneshot_tolerance.rst |
| `make model-sweep` | the model fitted from block benches at each corner against the transistor sweep records; writes doc/records/model_sweep.rst |
| `make merged-check` | the five accuracy inputs at trim code 16 on Magic's extraction of the core and on the merged netlist, side by side at every corner; writes doc/records/merged_netlist.rst |
| `make side-by-side BEFORE=7e5004d` | the five accuracy inputs at trim code 16 on the circuit of commit BEFORE (its cells, top level, frame, logic, drawn core and largest step) and on this tree's, side by side at every corner, with the PSP instances and Newton iterations of each; writes doc/records/side_by_side.rst |
| `make psp-check` | the project's PSP 103 build with voltage limiting against the kit's build |
| `make trim-test` | the production trim with the bench reference scaled by -8 % and +8 %, on the extracted core |
| `make rtl-test` | the RTL test of the control logic in Icarus Verilog |
| `make ramp CORNER=...` | the model's parameters fitted from block benches at the corner (extracted core), the production trim on the model at 1.2 V and 27 C and the 1024-level ramp at the corner; prints INL and DNL and writes build/model/ramp_CORNER.png (PARAMS=FILE runs on a parameter file in place of the fit) |
| `make corner-mismatch` | four mismatch samples at ss_1v08_0c and at ff_1v32_70c, each trimmed at 1.2 V and 27 C with its own draw, at the five accuracy inputs; writes doc/records/corner_mismatch.rst |
| `make datasheet` | doc/datasheet.rst and its plots in doc/plots/ from the sign-off results under build/signoff and the records in doc/records |
| `make reset-test` | the reset test of the control logic in Icarus Verilog, which prints the outputs still unknown after reset |
| `make logic-bench` | the control logic testbench around the real-number model in Icarus Verilog, which prints its failures and edge coverage |
| `make flow` | the control logic through the stock ORFS flow on ihp-sg13g2 (about 9 minutes on two cores), which prints the slacks and route violations |
| `make logic`, `make osdi` | the cosimulation library and gate netlist of the logic; the limited PSP build |

model/README.rst describes the real-number model and its keys. `make datasheet` stops with a message when build/signoff holds no result of signoff/imtick.toml, and says in the datasheet which runs it read. The corners are tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. `make sim` stops with a message for any other corner, and for a current that is not a number from 0 to 2u.

## 4. Verification

CI (`.ci/run`) installs what it needs and runs `make test`. Two configurations are signed off. signoff/imtick.toml judges the whole converter and its blocks against the locked limits, with imtick_core from its layout, extracted with capacitance only, and the bias, reference and one-shots as hand-written SPICE. signoff/core.toml signs off the drawn core alone: DRC, LVS, extraction and the comparator delay on the extracted core. What is not met yet stands in signoff/pending with its reason and best figure.

Each conversion of the whole converter is a batch ngspice run of its own, because the cosimulated logic cannot run a second transient in one ngspice session. Every run of a bench reads the same header and seed, so a mismatch sample draws the same devices through the trim at 1.2 V and 27 C and the conversions at the corner, and the bench checks that the bias point repeats within 10 uV.

The simulator runs gear integration at reltol 1e-4 ([spice] options), and the whole-converter decks set xtrtol 3, because XSPICE devices otherwise cut the step-control factor to 1 at every logic edge, and take steps of at most 4 ns. At steps of up to 20 ns the second-cut comparator's decision fell inside single steps: in the CI run of a20f3a5 it fired 25 ns early in some phases, and three rows read 6 to 7 LSB off (latency at 221.1 nA and sample 4 at 480 nA at ff_1v32_70c, sample 5 at 375 nA at tt_1v20_27c). At 8 ns the second and third decks read -1.0 and +1.0 LSB, and the latency deck stalled there and read +1.2 LSB, the code of the default xtrtol, at 6 ns (scratch runs on the extracted core, failure note on the code errors at ff_1v32_70c). The third-cut comparator regenerates faster, and at 8 ns its SREF decision in a conversion came up to 10 ns before the comparator bench's (25.0 to 34.8 ns against about 35 ns at tt_1v20_27c, schematic), about 2 LSB at 125 nA; at 4 ns it came within 0.3 ns of it (42.69 against 42.94 ns at tt_1v20_27c, 125 nA, extracted core, scratch runs of 2026-12-21, failure note on the model's last LSB). Each decision must also follow its crossing of C1 and C2 and come at most 5 ns before the longest decision of its direction in the conversion, and on the nominal sample with the extracted core at most 5 ns before the comparator bench's shortest delay at its corner (49.00, 51.57 and 49.48 ns at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c, signoff sim of the comparator bench on 2026-12-22, extracted core). A mismatch sample is held to its own decisions alone, because its delays lay 13.8 ns below to 18.2 ns above the bench's (failure note on mismatch samples against the bench's delay), and so is a run on the schematic core, whose comparator without its wire loads decided 36.5 ns after the crossing at tt_1v20_27c in make psp-check. Caps of 8, 10 and 20 ns were tried again on the present circuit and not taken (failure note on the largest time step above 4 ns). The one-shot and bow decks tighten chgtol to 1e-15, where the kit's PSP build stalled them at the default. The kit's PSP 103 has no voltage limiting, and with it about one conversion in five stalls ("Timestep too small"), most often as the comparator decides. A stalled conversion is repeated with xtrtol at its default, then at a largest step of 3 ns, then with chgtol 1e-15, and each bench prints how many repeats it needed (spice_retries). The project's own build with limiting (`make osdi`) cannot serve sign-off, which writes the kit's build ahead of any osdi list of its configuration, and ngspice keeps the first build of a model. Its device currents and capacitances are the kit build's, and in make psp-check of the CI runs of ce030fc and 29b8225 it gave the kit build's codes too (126 and 820 at 62.5 and 400 nA, schematic, tt_1v20_27c), but in that of 0c14e3b 128 against 129 at 62.5 nA and in that of 0b4e273 128 and 821 against 129 and 819, and its bias point lay within the 25 nV bound only from the CI run of 62269ef until the inverter crossings (IREFO 48 nV apart in the CI runs of ce030fc and 29b8225 and 27.5 nV in that of 0b4e273, pending row psp_limited_build, failure note on the simulator stall). It takes the kit build's Newton iterations (56,007 against 55,938 for one conversion at 250 nA, scratch runs of 2026-12-22), so it would not shorten a conversion either. It takes another Newton path, and any change of the Newton path can move a code at this setting: the kit's build itself gave codes 1 LSB apart at 62.5 and 400 nA for reltol 1.001e-4 in place of 1e-4 (scratch runs of 2026-12-20, schematic, tt_1v20_27c). A transistor code therefore carries 1 to 2 LSB of spread from the simulator's path (1 LSB in these two runs, 2 LSB for the limited build). Conversions at 125, 250 and 400 nA at tt_1v20_27c (trim code 16, extracted core, eight runs at once, scratch runs of 2026-12-20) gave codes 257, 513 and 820 at each of four settings: the CI setting (277 to 283 s of CPU), chgtol 1e-15 (417 to 431 s), a largest step of 2 ns (282 to 355 s), and reltol 1e-6 with chgtol 1e-15 and 2 ns together (1226 to 1287 s). At those inputs the charge tolerance and the step length of the CI setting move no code.

Every whole conversion is checked from COMPOUT on before its code is read (scripts/event_check.py). Each COMPOUT rise must give an EVENT pulse within 2.5 ns, EN must be high at each EVENT rise and fall within 4 ns of it, a reset or the reference steering must move within 4 ns of each EVENT fall, and an in-range frame must have its 17 events and give VALID after its last digit. Only an event of an overflow frame that comes after the stop, which switches the comparator off, may find EN low or leave its fall unanswered. A conversion that fails the check is an error that names the unanswered edge and its time. It gives no code and is not repeated, and a stalled run is checked up to its stall before it is repeated. The check came with a loss in the cosimulation. d_cosim runs the logic once for each input time that an analog step holds, and it dropped the answer to an EVENT edge that shared a step with a CLK edge. A dac_bridge tap on the four logic inputs now ends an analog step at every input change. The interface bench (scripts/interface_bench.py, no transistors) puts 2142 EVENT rises and falls within 40 ps of a CLK edge in SREF and every VT and X2. It prints its case count and the analog steps that hold input changes of the logic at two times, which rows interface_cases (at least 2142) and interface_shared_steps (at most 0) bound, so a sweep that shrank or a lost tap fails. On a copy of the top level without the tap it found 47 unanswered EVENT edges, 7 unanswered FIRE edges and 134 shared input steps (scratch run on 0aca4aa, two ngspice runs), and none of the three with it (signoff sim at tt_1v20_27c on 86e03ea, with the complement ports). The interface bench is the guard of the lost edge (failure note on the lost comparator edge), and the latency bench's whole conversions, which place the rise and the fall of the VT(0) pulse each on a falling and on a rising clock edge, are its check on transistors.

The first codes after power-up are wrong until the bias has settled, because its mirrors slew about 20 pF of gate with the pin current. RST_N must stay low for 100 us after VDDA, VDDD and IREF are up, and the first good code at full-scale input is then out by 140 us after the start of the supply ramp. At low input the first codes can be wrong for longer, because IIN, pulled down while the bias starts, is recharged by the photocurrent alone: at 10 nA the first code after this reset fails the 6 LSB bound at tt_1v20_27c and ss_1v08_0c (whole converter, extracted core, runs of the failure note on the first codes after power-up; datasheet, section 4). The powerup bench ramps VDDA, VDDD and the bench reference from zero in 1 us at every corner and compares the first code at 480 nA with a conversion from the bias point on the extracted core (row powerup_time, failure note on the first codes after power-up). Row powerup_settle gives the time after the ramp at which IREFO and the bias are within 0.5 LSB, from a block run of the bias generator, the reference and the one-shots on the same ramp, against the 100 us reset (81.5 us at ss_1v08_0c, signoff sim on c1d8757, schematic bias and reference).

The bench reference that draws Iref out of the IREF pin is a cascoded sink modelled as 10 Gohm, because the pin moves with the supply and a sink of 1 Gohm moved Iref by 0.1 % for a 0.12 V step, which the reference drift row would read as the block's own drift (failure note on the reference drift). The bias node VBP carries about 20 pF of mirror gate, and from a transient start it was still settling 8 us later (failure note on the simulator stall), so every bench starts from the DC operating point. d_cosim holds every output of the logic at 0 until its first step, which on the complement ports would put every gate high at the operating point, so the frame holds the gates that the logic's reset drives low at 0 V for the operating point alone (failure note on the operating point of the complement ports).

A conversion costs about its events times the Newton iterations of each times the PSP instances that every iteration evaluates, and CI is budgeted in those instance-iterations because the CPU of the same run moves with the machine (architecture, section 4, Budgets). Every command bench prints the PSP instances of its netlist and, for each conversion, its current and trim code, its transient Newton iterations (a stalled attempt included), their product with the instances in millions and its CPU. The following table gives them for the CI run of 69e9be3 (2026-12-22), on one thread for each ngspice run and two conversions at once in each bench.

| bench | runs | conversions a run | PSP instances | million instance-iterations a conversion | Newton iterations a run | CPU a run (s) | repeats after a stall |
|---|---|---|---|---|---|---|---|
| accuracy | 11 | 7 to 9 | 201 | 9.42 to 22.17 | 361,013 to 466,878 | 383 to 605 | 1 |
| convert | 3 | 4 to 5 | 201 | 9.86 to 11.12 | 208,473 to 258,841 | 249 to 306 | 0 |
| latency | 3 | 11 to 18 | 201 | 9.67 to 10.95 | 568,415 to 915,603 | 615 to 1025 | 0 |
| trim | 3 | 4 to 5 | 201 | 9.86 to 11.12 | 205,022 to 259,490 | 220 to 277 | 0 |
| power | 1 | 1, and the logic run on kit cells with its falling-edge run beside it | 201 | 11.89 | 59,168 | 806 | 0, and none in the logic run |
| powerup | 3 | 2, one of them a ramp and 100 us of reset before its frame, and a block run of the bias | 201 | 9.92 to 22.75 | 158,695 to 165,482 | 182 to 220 | 0 |
| model | 3 | 0 (block benches of the fit) | 205 | none | not counted | 79 to 82 | 0 |
| trim_range | 1 | two trims (extracted core) | 201 | none | 358,515 | 381 | 0 |
| interface | 1 | 0 (three runs of the logic interface, no transistors) | 0 | none | not counted | 250 | 0 |

The command benches made 156 conversions and one repeat after a stall in 11,055 s of CPU, 9,231 s of it in the conversions (59 s each, 5.5 s a million instance-iterations under CI's load), and the whole run took 36 minutes and about 15,840 s of CPU on 8 cores. The largest figure of the accuracy bench, 22.17 million, is the conversion of sample 6 that stalled and was repeated at the default xtrtol. The latency bench makes more conversions than before (11 to 18 a corner against 7 to 8), because it places four edge inputs in place of two and takes up to seven retries at each (failure note on the latency bench near a clock edge). The conversion that the budget names (tt_1v20_27c, 250 nA, trim code 16) took 54,075 iterations on 201 instances, 10.87 million instance-iterations, against 10.88 million on the circuit of 843c5ef, 12.80 million on that of 7e5004d and the budget of 6 million (pending row conversion_cpu). make side-by-side against 843c5ef converted the five accuracy inputs at trim code 16 at every corner on both circuits: the codes agree within 1 LSB at every input, and the complement ports took 1.000 of the earlier circuit's instance-iterations over the fifteen (doc/records/side_by_side.rst, run on a93ceca). The levers on the Newton work and their results are recorded in the failure notes on the one-shot's Newton work and on the largest time step above 4 ns (design review entry 50). On 2 cores the whole run would take at least 132 minutes here, beyond CI's 120, so the 2-core case and the 30-minute aim stay open (pending row ci_two_cores). The CI run of 8efb613 (2026-12-23, a fresh clone with an empty HOME, 75 minutes on 8 cores, exit 0) made the same 156 conversions with the same Newton iterations and instances as the table, one repeat after a stall included, but in 20,828 s of CPU, 134 s a conversion and 12.5 s a million instance-iterations under CI's load, about 2.3 times the CPU of the run of 69e9be3 for the same work; the CI run of 22ec7a2 (2026-12-23, 81 minutes, exit 0) made them again in 21,312 s, 12.75 s a million instance-iterations.

## 5. Control logic

The control logic (rtl/imtick_control.sv) holds the sequence, the edge counts, the inverting shift register, the two-edge correction and the output register. It drives the comparator's wake (EN) and its latch arm (ARM) apart. The wake at the end of the SIN pedestal comes from a register of the pedestal domain, and the wake at the TV edge compares the owner register with a copy of the event's token taken at the rising edge of EVENT, because the plain terms could open EN for a gate delay at the SIN edge and at the end of each SREF and X2 pulse (failure note on the wake enable glitch). ARM is EN and the armed state, so it is never high without EN. The RTL and logic testbenches check that ARM implies EN, that both are low while EVENT is high, that each capacitor leaves reset while EN is low, that EN leads ARM by at least a pedestal in VT and SREF, and that DIR moves only while EN is low. The digit and state registers and DOUT take their falling clock edge through two clock gates, only in the cycles that write them, so 19 of its 69 registers see every clock edge. In synthesis each gate is the kit's integrated clock gate (sg13g2_lgcp_1, selected by IMTICK_KIT_CELLS), and in simulation a latch model of it. The first cut mapped to 489 kit cells in `make logic-gates` and the clock-gated cut to 420 (runs of 2026-12-20). With the complement ports it maps to 452 cells, against 446 for the true-level ports of 843c5ef (make logic-gates on ab7b91e and on 843c5ef, 2026-12-22).

The power bench simulates the synthesised logic alone on kit transistors for the first 8 us of a full-scale frame, with the EVENT and PEDESTAL pulses of the cosimulated converter. That average is below the frame's, because the iterations that follow clock the digit registers more often. The following table gives its logic figure for the first cut and for this one, on the stimulus of one power bench run at tt_1v20_27c (2026-12-20), at the bench's own tolerance and at reltol 1e-4.

| logic | cells | reltol 1e-3 | reltol 1e-4 |
|---|---|---|---|
| first cut, every register on every clock edge | 489 | 3.01 uW | 2.66 uW |
| clock-gated digit, state and output registers | 420 | stalled ("Timestep too small" half a nanosecond after an EVENT fall) | 1.52 uW |

The first cut reads 13 % higher at 1e-3 than at 1e-4, so only figures at one tolerance compare, and the cut is 1.14 uW at 1e-4. The logic run at 1e-3 stalled at the same time point with largest steps of 100 and 50 ns, so the bench now runs the logic at reltol 1e-4 and repeats a stalled run with chgtol 1e-15, and it prints the repeats (logic_spice_retries). In `signoff sim signoff/imtick.toml power --corner tt_1v20_27c` (2026-12-20, 28 minutes, with the logic run at 1e-3 first and its repeat at 1e-4) the power row read 10.50 uW, of which 8.97 uW analog and 1.52 uW logic, against 11.98 uW in the CI run of the first cut. In the CI run of fd62499 the bench started at 1e-4, needed no repeat and read the same 10.50 uW (8.97 uW analog, 1.52 uW logic). With the complement ports the power bench read 1.63 uW of logic over the first 8 us and 12.17 uW in all with that figure (signoff sim signoff/imtick.toml power --corner tt_1v20_27c on 1715514, 2026-12-22). The whole converter stays above the 8 uW stretch row, which the comparator's current decides (pending row comparator_current).

The logic has three sign-off benches of its own, each a command bench with no corner, listed in the following table with their results on the complement ports (make reset-test, make logic-bench and make flow on the RTL of ab7b91e, 2026-12-22).

| bench | what it runs | result |
|---|---|---|
| logic_reset | Icarus, every input and register unknown, RST_N asserted while CLK, EVENT and PEDESTAL are still unknown, then three frames; output bits unknown at any time after RST_N fell | 0 unknown outputs (22 of 22 were unknown before reset) |
| logic | Icarus, the logic inside the real-number model on the test values of tests/cases/model_typical.params; each code against the reconstruction equation from the rising clock edges and falling EVENT edges that the testbench sees, VALID once per frame at the EXIT edge, DOUT steady while VALID is high | 0 failures in 2,966 frames |
| flow | the stock ORFS flow on ihp-sg13g2 (flow/config.mk), routed, slow and fast Liberty corners in one run with a 5 % derate; worst slacks from the final report's metrics and the router's violation count, checked against its report | setup 48.43 ns, hold 0.175 ns, 0 route violations (make flow on the RTL of ab7b91e, with the complement ports, 2026-12-22, 2.6 minutes) |

The logic testbench sweeps 0 to 500 nA in steps of 0.171 nA (2,924 frames), then converts 600 nA, 1 uA and 2 uA, holds the comparator stuck from the start of each of the 17 armed states, and pulls RST_N low during X2(2). A cut frame must give no VALID, the capacitors must be held reset and the comparator off while RST_N is low, and the frames after it must convert. The model file (model/imtick_model.sv) is the model's own, copied unchanged. Its test values are not a fit, which does not matter here, because every code is judged against the edges that the model produced and not against the input.

The sweep places events close to clock edges without aiming at them. The following table gives the events that fell in each window before a rising edge, counted over the sweep. No bar is set on these counts.

| event | 0 to 2 ns | 2 to 5 ns | 5 to 10 ns | 10 to 20 ns |
|---|---|---|---|---|
| SREF | 7 | 8 | 14 | 30 |
| X2(0) | 6 | 9 | 14 | 28 |
| X2(1) | 8 | 7 | 14 | 30 |
| X2(2) | 7 | 7 | 14 | 29 |
| X2(3) | 8 | 9 | 13 | 29 |
| X2(4) | 6 | 4 | 18 | 28 |
| X2(5) | 6 | 11 | 20 | 22 |
| X2(6) | 4 | 13 | 13 | 25 |
| X2(7) | 7 | 9 | 16 | 27 |

The flow's SDC (flow/imtick_control.sdc) gives CLK a 1 us period and makes EVENT and PEDESTAL clocks of their own, 50 ns high and 50 ns low. The one-shot pulses are 67 to 72 ns wide at the corners (one-shot bench) and at least a pedestal and a comparator delay apart, so both phases are shorter than the real ones. The three clocks are asynchronous groups, because the sequence orders their crossings (one owner register samples the event domain) and the testbenches check that order. The flow's write_sdc keeps neither the derate nor the input drive, so flow/stage.tcl, given as the flow's parasitics file, applies both again after the SDC of every stage, and the flow bench fails unless the final report's log shows it. The worst setup path is the low phase of EVENT, from its falling-edge digit count to its rising-edge registers, at the slow corner. The planted logic fault (tests/faults/even_digit_not_inverted.patch) stores the even digits without their inversion. Applied by hand to a copy of rtl/, it made the logic bench report 2,959 failures in 2,966 frames; sign-off's own fault run (`signoff run`) has not been run on it.
