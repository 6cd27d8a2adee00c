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

RESULTS_TABLE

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

`make core-layout`, `make ramp` and `make datasheet` are not built yet and say so.

The corners are tt_1v20_27c, ss_1v08_0c and ff_1v32_70c. `make sim` stops with a message for any other corner, and for a current that is not a number from 0 to 2u.

## 4. Verification

CI (`.ci/run`) installs what it needs and runs `make test`. The sign-off configuration is signoff/imtick.toml, which includes the locked limits. What is not met yet stands in signoff/pending with its reason and best figure.

The CPU time of each bench, on one thread, is listed in the following table.

CPU_TABLE
