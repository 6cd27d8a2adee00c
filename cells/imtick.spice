* ------------------------------------------------------------------------------
* imtick.spice  top level of the converter
* ------------------------------------------------------------------------------
* The leaf blocks and the kit's cells are included by the deck, and so is the
* model imtick_logic (d_cosim) that points at the compiled control logic.
.subckt imtick VDDA VDDD VSS IIN IREF CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* ================================================================ analog core
XBIAS  IREF VBP VCP VBN VCG VBW VDDA VSS imtick_bias
XREF   VBP VCP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREFO VDDA VSS imtick_reference
XCORE  IIN IREFO C1 C2 GIN1 VDDA GING GRF1 GRF2 GRFG RST1 RST2 VCG DIR EN ARM COMPOUT VBN VDDA VSS imtick_core
XLATCH COMPOUT EVENTPULSE VBW VDDA VSS imtick_oneshot
XPED   FIRE PEDESTALPULSE VBW VDDA VSS imtick_oneshot

* wire loads
* Estimated from the floor plan: bias nets run to two or three blocks. The
* capacitor nets lie inside the drawn core, whose extraction holds them.
CW_IREFO   IREFO         VSS 8f
CW_VBP     VBP           VSS 15f
CW_VCP     VCP           VSS 15f
CW_VBN     VBN           VSS 12f
CW_VBW     VBW           VSS 12f
CW_VCG     VCG           VSS 8f
CW_COMP    COMPOUT       VSS 3f
CW_EVENT   EVENTPULSE    VSS 3f
CW_PED     PEDESTALPULSE VSS 3f
CW_IIN     IIN           VSS 10f

* ================================================================ crossings
* pins into the logic
* Each input of the routed logic is the input buffer that the flow places on
* its port, so the bridge reads the net itself and the net carries that
* buffer's A pin (2.26 fF, sg13g2_buf_1 in the kit's typical Liberty). The
* buffer's own transistors sit in the logic, whose power the power bench takes
* from the synthesised netlist.
CIN_CLK   CLK           VSS 2.3f
CIN_RST   RST_N         VSS 2.3f
CIN_EVENT EVENTPULSE    VSS 2.3f
CIN_PED   PEDESTALPULSE VSS 2.3f

* logic to the analog gates, inverted on VDDA
* Each gate port of the logic carries the complement of its gate, and one kit
* inverter on VDDA drives the gate. GIN2 is held off, so the core takes VDDA
* there and the logic has no port for it.
XIGIN1 GIN1 GIN1_N VDDA VSS sg13g2_inv_1
XIGING GING GING_N VDDA VSS sg13g2_inv_1
XIGRF1 GRF1 GRF1_N VDDA VSS sg13g2_inv_1
XIGRF2 GRF2 GRF2_N VDDA VSS sg13g2_inv_1
XIGRFG GRFG GRFG_N VDDA VSS sg13g2_inv_1
XIRST1 RST1 RST1_N VDDA VSS sg13g2_inv_1
XIRST2 RST2 RST2_N VDDA VSS sg13g2_inv_1
XIDIR  DIR  DIR_N  VDDA VSS sg13g2_inv_1
XIEN   EN   EN_N   VDDA VSS sg13g2_inv_1
XIARM  ARM  ARM_N  VDDA VSS sg13g2_inv_1
XIFIRE FIRE FIRE_N VDDA VSS sg13g2_inv_1

* gate wiring
CW_GIN1 GIN1 VSS 3f
CW_GING GING VSS 3f
CW_GRF1 GRF1 VSS 3f
CW_GRF2 GRF2 VSS 3f
CW_GRFG GRFG VSS 3f
CW_RST1 RST1 VSS 3f
CW_RST2 RST2 VSS 3f
CW_DIR  DIR  VSS 3f
CW_EN   EN   VSS 3f
CW_ARM  ARM  VSS 3f
CW_FIRE FIRE VSS 3f

* ================================================================ logic
AIN [CLK RST_N EVENTPULSE PEDESTALPULSE] [clk_d rst_d event_d pedestal_d] imtick_into_logic
ATAP [clk_d rst_d event_d pedestal_d] [clk_t rst_t event_t pedestal_t] imtick_input_tap
ALOGIC [clk_d rst_d event_d pedestal_d]
+ [gin1_n_d ging_n_d grf1_n_d grf2_n_d grfg_n_d rst1_n_d rst2_n_d dir_n_d en_n_d arm_n_d fire_n_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] imtick_logic
AGATE [gin1_n_d ging_n_d grf1_n_d grf2_n_d grfg_n_d rst1_n_d rst2_n_d dir_n_d en_n_d arm_n_d fire_n_d]
+ [GIN1_N GING_N GRF1_N GRF2_N GRFG_N RST1_N RST2_N DIR_N EN_N ARM_N FIRE_N] imtick_gate_drive
AOUT [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID] imtick_out_of_logic
.model imtick_into_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
* input tap
* d_cosim runs the logic once for each input time that an analog step holds,
* and an output that only an earlier run of the step changes is never posted.
* A dac_bridge posts a breakpoint at each change of its input, so every input
* change of the logic ends an analog step of its own. Its slow ramps load
* nothing (failure note on the lost comparator edge).
.model imtick_input_tap dac_bridge out_low=0 out_high=1 t_rise=1 t_fall=1
* gate drive
* The 200 ps ramp stands for the edge of the port's output buffer in the
* routed logic.
.model imtick_gate_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=200p t_fall=200p
.model imtick_out_of_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=1n t_fall=1n
.ends imtick
