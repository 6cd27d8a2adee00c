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
  IIN ---(VCG cascode)--[imtick_steering: Iin and Iref to C1, C2 or VSS]
                                  |            |
                          [imtick_capacitors: C1, C2 1.5 pF]
                                  |            |
                          [imtick_comparator: INP = C2, INM = C1]
                                  | OUT
                          [imtick_oneshot] latch     [imtick_oneshot] pedestal
                                  | EVENT                ^ FIRE  | PEDESTAL
                          [imtick_control (SystemVerilog, d_cosim)]---- DOUT9..0, VALID
                                  ^ CLK, RST_N
```

Every crossing between the logic and the analog blocks goes through a kit buffer cell (sg13g2_buf_1) on transistors.

## 2. Results

The results are listed in the following table.

Every figure below is on the schematic (the leaf blocks as hand-written SPICE, the logic cosimulated). All come from the CI run of 2026-12-19 on a fresh clone of commit fdd8daf (`.ci/run`, whose `signoff run signoff/imtick.toml` ended SIGNOFF OPEN after 92 minutes), which gave the same figures as the working sign-off run of the same day. The worst value over the corners is given, with its corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| convert_typical: 250 nA after the 27 C trim | 6 LSB | 2 LSB (code 514) | tt_1v20_27c | met |
| convert | 6 LSB | 3 LSB (code 515) | ss_1v08_0c | met |
| code_error: 10, 125, 250, 375, 480 nA | 6 LSB | 3.04 LSB | ff_1v32_70c | met |
| code_error_mismatch: 8 samples | 6 LSB | 4 LSB | tt_1v20_27c sample 5 | met |
| conversion_cycles | 36 cycles | 28 cycles | ff_1v32_70c | met |
| latency_code_error (project row) | 6 LSB | 1.67 LSB | ss_1v08_0c | met |
| overrange_code, 600 nA (project row) | 0 | 0 (code 1023) | every corner | met |
| fs_error, 480 nA after the trim at 1.2 V, 27 C | 4 LSB | 2.04 LSB | ff process | met |
| fs_error_untrimmed (reported) | none | -2.04 LSB | ff process | reported |
| trim_range: trim test at -8 % and +8 % (project row) | 0 failures | 0 | tt_1v20_27c | met |
| comp_delay | 60 ns | 51.96 ns | ss_1v08_0c | met on the schematic; the row asks for the extracted core, not drawn yet |
| comp_noise | 100 uV rms | 95.86 uV rms | ff_1v32_70c | met |
| power at 500 nA | 16 uW | 12.04 uW (analog 9.05, logic 3.00) | tt_1v20_27c | met |
| power_stretch | 8 uW | 12.04 uW | tt_1v20_27c | missed (stretch) |
| inl, dnl, model_agreement | 2, -0.5, 2 LSB | not measured | | the model is not built yet |
| logic_bench, logic_reset, flow rows | | not measured | | not built yet |
| iin_swing (project row) | 60 uV | 15.9 uV | ff_1v32_70c | met |
| iin_branch_step (project row) | 60 uV | 0.42 uV | ss_1v08_0c | met |
| sin_step_charge (project row) | 0.15 fC | 0.035 fC | ss_1v08_0c | met |
| reset_leakage (project row) | 0.1 fC | 0.85 fC | ff_1v32_70c | missed; pending |
| trim_step (project row) | 0.57 % | 0.556 % | ff_1v32_70c | met |
| oneshot_width (project row) | 100 ns | 89.7 ns | ff_1v32_70c | met |
| oneshot_held, oneshot_missing (project rows) | 1, 0 | 1, 0 | every corner | met |

In that run the production trim chose code 16 at every corner, and 15 to 17 over the eight mismatch samples (estimates 15.48 to 17.86). The trim range of the reference is -8.89 % to +8.33 % of Iref (reference bench, all corners).

## 3. Use

The tools that the project needs are ngspice 45 with its shared library, Verilator 5, Icarus Verilog 13, Yosys with read_slang, Python 3.11 with NumPy, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

The commands are listed in the following table.

| command | what it does |
|---|---|
| `make sim` | the production trim at 27 C, then one conversion on transistors; prints the trim code and the code (defaults CORNER=tt_1v20_27c IIN=250n) |
| `make sim CORNER=ss_1v08_0c IIN=480n` | the same at another corner and input |
| `make trim` | the production trim at 1.2 V and 27 C; writes the trim code to build/trim_code |
| `make test` | the project's Python tests, the RTL test, and `signoff run` on every configuration in signoff/, which includes the trim test |
| `make trim-test` | the trim test alone: the production trim with the bench reference scaled by -8 % and +8 % |
| `make rtl-test` | the RTL test of the control logic in Icarus Verilog |
| `make logic` | builds the cosimulation library and the gate netlist of the control logic |

`make sim` runs five conversions (four for the trim, one at the corner), 21 minutes of CPU on one thread. At the defaults it printed trim code 16 and code 514 (+2.00 LSB, 26 cycles) on 2026-12-19 (schematic).

`make core-layout`, `make ramp` and `make datasheet` are not built yet and say so.

The corners are tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. `make sim` stops with a message for any other corner, and for a current that is not a number from 0 to 2u.

## 4. Verification

CI (`.ci/run`) installs what it needs and runs `make test`. The sign-off configuration is signoff/imtick.toml, which includes the locked limits. What is not met yet stands in signoff/pending with its reason and best figure.

Each conversion of the whole converter is a batch ngspice run of its own, because the cosimulated logic cannot run a second transient in one ngspice session. Every run of a bench reads the same header and seed, so a mismatch sample draws the same devices through the trim at 1.2 V and 27 C and the conversions at the corner, and the bench checks that the bias point repeats within 10 uV. The simulator runs at reltol = 1e-5: at 1e-4 and 1e-3 the whole-converter transient stalls with "Timestep too small" (failure note on the simulator stall).

The CPU time of each bench, on one thread, is listed in the table below. The command benches' figures are the CPU time that they printed (cpu_s) in the CI run of 2026-12-19 on commit fdd8daf, eight ngspice runs at once on 8 cores; the decks are timed from the start and end of their run files in the same run. The trim test also ran alone (`make trim-test`, 1930 s).

| bench | runs | CPU for one corner or sample |
|---|---|---|
| convert | 5 conversions | 1270 to 1280 s |
| accuracy | 9 conversions | 2000 to 2330 s (11 runs: 3 corners, 8 samples) |
| latency | 8 conversions | 1600 to 1780 s |
| trim | 6 conversions | 1330 to 1380 s |
| trim_range | 2 processes of 4 conversions | 1830 s in all |
| power | 1 whole frame and 8 us of the logic on kit cells | 560 s |
| comparator | deck | about 80 s |
| comparator_noise | deck | about 2 s |
| steering, reference, oneshot | decks | about 17 s, 4 s, 80 to 100 s |

A conversion costs 220 to 260 s of CPU, against 40 s in the CPU budget of the architecture (section 4, Budgets), because reltol = 1e-5 is needed to get past the regenerative edges (see the failure note on the simulator stall). The whole CI run took 92 minutes on 8 cores (667 minutes of CPU), against the aim of 30 minutes; this stands in signoff/pending.
