cosimulated control logic smoke run
* ------------------------------------------------------------------------------
* cosim_smoke.sp  imtick_control through d_cosim, open loop
* ------------------------------------------------------------------------------
* The model is found through $ROOT, which signoff replaces with the project
* root before the run. For a run outside signoff, replace $ROOT by hand and
* build the library first with make logic.

.param vdd=1.2

* ------------------------------------------------------------ stimulus
* Rising edges at 0.5 us + k us. Reset ends at 1.2 us, so edge 0 (CLEAR) is at
* 1.5 us, SIN starts at 2.5 us and SREF at 3.5 us. The events give n = 1 and
* c0 = 0, then VT(1) never ends, so the third counted edge (9.5 us) ends the
* conversion as out of range, the EXIT edge is 10.5 us and the code is 512.
* The preamp wakes as the SIN pedestal ends (2.5905 us) and the latch is armed
* at the SREF edge.
vclk   clk_s   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst   rst_s   0 pwl(0 0 1.2u 0 1.201u {vdd})
vevent event_s 0 pwl(0 0
+                    4.880u 0 4.881u {vdd} 4.960u {vdd} 4.961u 0
+                    5.900u 0 5.901u {vdd} 5.980u {vdd} 5.981u 0
+                    6.300u 0 6.301u {vdd} 6.380u {vdd} 6.381u 0)
vped   ped_s   0 pwl(0 0
+                    2.510u 0 2.511u {vdd} 2.590u {vdd} 2.591u 0
+                    5.510u 0 5.511u {vdd} 5.590u {vdd} 5.591u 0
+                    6.510u 0 6.511u {vdd} 6.590u {vdd} 6.591u 0)

* Source impedance and pin load
rclk   clk_s   clk      2k
rrst   rst_s   rst_n    2k
revent event_s event    2k
rped   ped_s   pedestal 2k
cclk   clk      0 5f
crst   rst_n    0 5f
cevent event    0 5f
cped   pedestal 0 5f

* ------------------------------------------------------------ logic
* d_cosim index 0 is the top bit of each vector: inputs are CLK RST_N EVENT
* PEDESTAL, outputs GIN1_N GING_N GRF1_N GRF2_N GRFG_N RST1_N RST2_N DIR_N EN_N
* ARM_N FIRE_N DOUT9..DOUT0 VALID. Each gate output is the complement of its
* gate, as the top level's kit inverters take it.
ain  [clk rst_n event pedestal] [d_clk d_rst_n d_event d_pedestal] to_logic
* The tap ends an analog step at every input change, as on the top level, so
* that d_cosim never takes two input times in one step.
atap [d_clk d_rst_n d_event d_pedestal] [t_clk t_rst_n t_event t_pedestal] input_tap

acontrol [d_clk d_rst_n d_event d_pedestal]
+        [d_gin1_n d_ging_n d_grf1_n d_grf2_n d_grfg_n d_rst1_n d_rst2_n d_dir_n d_en_n d_arm_n d_fire_n
+         d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+         d_valid] control_logic

aout [d_gin1_n d_ging_n d_grf1_n d_grf2_n d_grfg_n d_rst1_n d_rst2_n d_dir_n d_en_n d_arm_n d_fire_n
+     d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+     d_valid]
+    [gin1_n ging_n grf1_n grf2_n grfg_n rst1_n rst2_n dir_n en_n arm_n fire_n
+     dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] to_pins

.model to_logic      adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd}
+                                rise_delay=10p fall_delay=10p)
.model control_logic d_cosim    (simulation="$ROOT/build/logic/imtick_control_cosim.so"
+                                delay=100p)
.model to_pins       dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                input_load=1f t_rise=200p t_fall=200p)
.model input_tap     dac_bridge (out_low=0 out_high=1 t_rise=1 t_fall=1)

* Output load, about one kit inverter input each
cgin1_n gin1_n 0 3f
cging_n ging_n 0 3f
cgrf1_n grf1_n 0 3f
cgrf2_n grf2_n 0 3f
cgrfg_n grfg_n 0 3f
crst1_n rst1_n 0 3f
crst2_n rst2_n 0 3f
cdir_n  dir_n  0 3f
cen_n   en_n   0 3f
carm_n  arm_n  0 3f
cfire_n fire_n 0 3f
cval    valid  0 3f

* ------------------------------------------------------------ run
.tran 1n 12.5u

.meas tran fire_sin      when v(fire_n)={vdd/2} fall=1
.meas tran fire_tv0      when v(fire_n)={vdd/2} fall=2
.meas tran fire_tv1      when v(fire_n)={vdd/2} fall=3
.meas tran sin_end       when v(gin1_n)={vdd/2} fall=1
.meas tran rst1_release  when v(rst1_n)={vdd/2} rise=1
.meas tran grf1_sin      when v(grf1_n)={vdd/2} rise=1
.meas tran rst2_release  when v(rst2_n)={vdd/2} rise=1
.meas tran grf2_sref     when v(grf2_n)={vdd/2} rise=1
.meas tran en_sref       when v(en_n)={vdd/2} fall=1
.meas tran arm_sref      when v(arm_n)={vdd/2} fall=1
.meas tran dir_x2        when v(dir_n)={vdd/2} fall=1
.meas tran valid_rise    when v(valid)={vdd/2} rise=1
.meas tran valid_fall    when v(valid)={vdd/2} fall=1
.meas tran code find par('(512*v(dout9)+256*v(dout8)+128*v(dout7)+64*v(dout6)+32*v(dout5)+16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0))/vdd') when v(valid)={vdd/2} fall=1
.meas tran code_wrong param='abs(code-512) > 0.5 ? 1 : 0'
.meas tran sref_wake_wrong param='(en_sref < 2.5905u || en_sref > 2.6u || arm_sref < 3.5u || arm_sref > 3.505u) ? 1 : 0'

.end
