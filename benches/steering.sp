imtick steering network on the capacitor pair
* ------------------------------------------------------------------------------
* steering.sp  current steering, IIN stability and injection
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/imtick_bias.spice
.include ../cells/imtick_reference.spice
.include ../cells/imtick_core.spice

* ---------------------------------------------------------------------- sources
.param iin=5e-7
.param rdrn=10k
.param d_gin1=0 d_ging=1 d_grf1=1 d_grf2=0 d_grfg=1 d_rst1=0 d_rst2=0

vdda  vdda 0 {vdd}
ipin  iref 0 {iref}
rpin  iref 0 10g
vhi   hi   0 {vdd}
vlo   lo   0 0

* trim code 16
rtrim4 hi trim4 10k
rtrim3 lo trim3 10k
rtrim2 lo trim2 10k
rtrim1 lo trim1 10k
rtrim0 lo trim0 10k

* photodiode
iin   vdda iin {iin}
cpd   iin  vdda 4p

* drain sources for the sweeps, parked behind a huge resistance for the transients
vdrn1 drn1 0 0.2
vdrn2 drn2 0 0.2
rdrn1 drn1 c1 {rdrn}
rdrn2 drn2 c2 {rdrn}

* ------------------------------------------------------------------- gate drive
* Each moving gate is driven as in the top level, by a kit inverter on VDDA
* whose input takes the gate's complement with 200 ps edges, and carries 3 fF
* of wiring. GIN2 is tied to VDDA there, so Iin reaches C1 or VSS alone. The
* d_ parameters are gate levels. DC values serve the sweeps and the PWL the
* transients.
vgin1 gin1_n 0 dc {(1-d_gin1)*vdd} pwl(0 0 1u 0 1.0002u {vdd} 2.05u {vdd} 2.0502u 0)
vging ging_n 0 dc {(1-d_ging)*vdd} pwl(0 {vdd} 1u {vdd} 1.0002u 0 2.05u 0 2.0502u {vdd})
vgrf1 grf1_n 0 dc {(1-d_grf1)*vdd} pwl(0 0 4.2u 0 4.2002u {vdd} 8.4u {vdd} 8.4002u 0)
vgrf2 grf2_n 0 dc {(1-d_grf2)*vdd} pwl(0 0 8.4u 0 8.4002u {vdd} 10.9u {vdd} 10.9002u 0)
vgrfg grfg_n 0 dc {(1-d_grfg)*vdd} pwl(0 {vdd} 4.2u {vdd} 4.2002u 0 10.9u 0 10.9002u {vdd})
vrst1 rst1_n 0 dc {(1-d_rst1)*vdd} pwl(0 0 0.5u 0 0.5002u {vdd} 2.8u {vdd} 2.8002u 0 3u 0 3.0002u {vdd})
vrst2 rst2_n 0 dc {(1-d_rst2)*vdd} pwl(0 0 0.5u 0 0.5002u {vdd} 2.8u {vdd} 2.8002u 0 3u 0 3.0002u {vdd})

xigin1 gin1 gin1_n vdda 0 sg13g2_inv_1
xiging ging ging_n vdda 0 sg13g2_inv_1
xigrf1 grf1 grf1_n vdda 0 sg13g2_inv_1
xigrf2 grf2 grf2_n vdda 0 sg13g2_inv_1
xigrfg grfg grfg_n vdda 0 sg13g2_inv_1
xirst1 rst1 rst1_n vdda 0 sg13g2_inv_1
xirst2 rst2 rst2_n vdda 0 sg13g2_inv_1

* gate wiring
cwgin1 gin1 0 3f
cwging ging 0 3f
cwgrf1 grf1 0 3f
cwgrf2 grf2 0 3f
cwgrfg grfg 0 3f
cwrst1 rst1 0 3f
cwrst2 rst2 0 3f

* ---------------------------------------------------------------------- circuit
xbias  iref vbp vcp vbn vcg vbw vdda 0 imtick_bias
xref   vbp vcp trim4 trim3 trim2 trim1 trim0 irefo vdda 0 imtick_reference
xcore  iin irefo c1 c2 gin1 vdda ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vdda 0 imtick_core

* The comparator sleeps until 9.6 us, between the windows of q_grf2_on and
* q_grf2_off, with C2 ramping below the held C1 as in VT. The latch is armed
* a pedestal later, as the logic arms it at the start of a ramp.
ven_n  en_n  0 dc {vdd} pwl(0 {vdd} 9.6u {vdd} 9.6002u 0)
varm_n arm_n 0 dc {vdd} pwl(0 {vdd} 9.672u {vdd} 9.6722u 0)
xidir  dir hi    vdda 0 sg13g2_inv_1
xien   en  en_n  vdda 0 sg13g2_inv_1
xiarm  arm arm_n vdda 0 sg13g2_inv_1
cwdir  dir 0 3f
cwen   en  0 3f
cwarm  arm 0 3f
cout   out 0 3f

* unit test current into the Iin steering source, zero outside the AC run
isin   0 xcore.xsteer.sin dc 0 ac 1

* --------------------------------------------------------------------- analyses
.control
set num_threads=1

* operating point, Iin into C1 and Iref into C2
op
let iin_v = v(iin)
let sin_v = v(xcore.xsteer.sin)
let irefo_v = v(irefo)
let vcg_v = v(vcg)
let iin_margin_v = v(vdda) - v(iin)
let cas_vsd_v = v(iin) - v(xcore.xsteer.sin)
print iin_v sin_v irefo_v vcg_v iin_margin_v cas_vsd_v

* capacitance of the Iin steering source, from its admittance at 10 MHz
ac lin 1 10meg 10meg
let sin_cap = imag(1/v(xcore.xsteer.sin))/(2*pi*10e6)
let sin_cap_ff = 1e15*sin_cap
* 2.2 mV um is the kit threshold mismatch of one pMOS, here for a pair of 0.5u x 1u
let sin_step_fc = 1e15*sin_cap*sqrt(2)*2.2e-3/sqrt(0.5)
print sin_cap_ff sin_step_fc

* drain sweeps, index 10 is 0.1 V and index 40 is 0.4 V
dc vdrn1 0 0.4 0.01
let iin_c1_err_pct = 100*(i(vdrn1)[40]/i(vdrn1)[10] - 1)
let iin_swing_uv = 1e6*abs(v(iin)[40] - v(iin)[0])
let sin_move_mv = 1e3*abs(v(xcore.xsteer.sin)[40] - v(xcore.xsteer.sin)[0])
let tmp = v(iin)[0]
set iin_c1_zero = $&tmp
print iin_c1_err_pct iin_swing_uv sin_move_mv
dc vdrn2 0 0.4 0.01
let iref_c2_err_pct = 100*(i(vdrn2)[40]/i(vdrn2)[10] - 1)
let iref_c2_dev_pct = 100*vecmax(abs(i(vdrn2)/i(vdrn2)[10] - 1))
let irefo_move_mv = 1e3*abs(v(irefo)[40] - v(irefo)[0])
print iref_c2_err_pct iref_c2_dev_pct irefo_move_mv

* Iref into C1, with Iin in the VSS branch because GIN2 never opens
alterparam d_gin1=1
alterparam d_ging=0
alterparam d_grf1=0
alterparam d_grf2=1
reset
dc vdrn1 0 0.4 0.01
let iref_c1_err_pct = 100*(i(vdrn1)[40]/i(vdrn1)[10] - 1)
let iref_c1_dev_pct = 100*vecmax(abs(i(vdrn1)/i(vdrn1)[10] - 1))
print iref_c1_err_pct iref_c1_dev_pct

* IIN with Iin in the VSS branch, against C1 at 0 V
op
let iin_branch_uv = 1e6*abs(v(iin) - $iin_c1_zero)
print iin_branch_uv

* the same at 10 nA, and the swing on C1 with Iref into C2
alterparam iin=1e-8
reset
op
let tmp = v(iin)
set iin_g_10n = $&tmp
alterparam d_gin1=0
alterparam d_ging=1
alterparam d_grf1=1
alterparam d_grf2=0
reset
dc vdrn1 0 0.4 0.01
let iin_swing_10n_uv = 1e6*abs(v(iin)[40] - v(iin)[0])
let iin_branch_10n_uv = 1e6*abs(v(iin)[0] - $iin_g_10n)
print iin_swing_10n_uv iin_branch_10n_uv

* transient at 500 nA, the drain sources parked
alterparam iin=5e-7
alterparam rdrn=1e15
reset
tran 1n 13.5u 0 5n
let half = v(vdda)[0]/2
meas tran t_rst_off when v(rst1)=$&half fall=1
meas tran t_gin1_on when v(gin1)=$&half fall=1
meas tran t_gin1_off when v(gin1)=$&half rise=1
meas tran t_grf1_on when v(grf1)=$&half fall=1
meas tran t_grf1_off when v(grf1)=$&half rise=1
meas tran t_grf2_on when v(grf2)=$&half fall=1
meas tran t_grf2_off when v(grf2)=$&half rise=1

* capacitors from the Iin ramps, ramp current at 0.225 V against 0.1 V
meas tran t_c1a when v(c1)=0.05 rise=1
meas tran t_c1b when v(c1)=0.15 rise=1
meas tran t_c1c when v(c1)=0.2 rise=1
meas tran t_c1d when v(c1)=0.25 rise=1
let cap1 = 5e-7*(t_c1b - t_c1a)/0.1
let iin_ramp_err_pct = 100*(0.05/(t_c1d - t_c1c)/(0.1/(t_c1b - t_c1a)) - 1)

* Iin never reaches C2, so C2 is taken against C1 from their Iref ramps,
* each from 0 V, 0.2 to 0.8 us after its gate edge and before the wake.
let tq = t_grf1_on + 200n
meas tran v_c1_ref_a find v(c1) at=$&tq
let tq = t_grf1_on + 800n
meas tran v_c1_ref_b find v(c1) at=$&tq
let tq = t_grf2_on + 200n
meas tran v_c2_ref_a find v(c2) at=$&tq
let tq = t_grf2_on + 800n
meas tran v_c2_ref_b find v(c2) at=$&tq
let cap2 = cap1*(v_c1_ref_b - v_c1_ref_a)/(v_c2_ref_b - v_c2_ref_a)
let c1_pf = 1e12*cap1
let c2_pf = 1e12*cap2
print c1_pf c2_pf iin_ramp_err_pct

* Iref ramp on C1
meas tran t_r1a when v(c1)=0.05 rise=2
meas tran t_r1b when v(c1)=0.15 rise=2
meas tran t_r1c when v(c1)=0.2 rise=2
meas tran t_r1d when v(c1)=0.25 rise=2
let iref_ramp_err_pct = 100*(0.05/(t_r1d - t_r1c)/(0.1/(t_r1b - t_r1a)) - 1)
let iref_ramp_na = 1e9*cap1*0.1/(t_r1b - t_r1a)
print iref_ramp_err_pct iref_ramp_na

* injection, ramps extrapolated to the gate crossing VDDA/2
let tq = t_rst_off - 20n
meas tran v_q_rst1_off_a find v(c1) at=$&tq
let tq = t_rst_off + 200n
meas tran v_q_rst1_off_b find v(c1) at=$&tq
let q_rst1_off_fc = 1e15*cap1*(v_q_rst1_off_b - v_q_rst1_off_a)
let tq = t_rst_off - 20n
meas tran v_q_rst2_off_a find v(c2) at=$&tq
let tq = t_rst_off + 200n
meas tran v_q_rst2_off_b find v(c2) at=$&tq
let q_rst2_off_fc = 1e15*cap2*(v_q_rst2_off_b - v_q_rst2_off_a)
let tq = t_gin1_on - 20n
meas tran v_q_gin1_on_a find v(c1) at=$&tq
let tq = t_gin1_on + 100n
meas tran v_q_gin1_on_b find v(c1) at=$&tq
let tq = t_gin1_on + 300n
meas tran v_q_gin1_on_c find v(c1) at=$&tq
let q_gin1_on_fc = 1e15*cap1*((v_q_gin1_on_b*300 - v_q_gin1_on_c*100)/200 - v_q_gin1_on_a)
let tq = t_gin1_off - 300n
meas tran v_q_gin1_off_a find v(c1) at=$&tq
let tq = t_gin1_off - 100n
meas tran v_q_gin1_off_b find v(c1) at=$&tq
let tq = t_gin1_off + 100n
meas tran v_q_gin1_off_c find v(c1) at=$&tq
let q_gin1_off_fc = 1e15*cap1*(v_q_gin1_off_c - (v_q_gin1_off_b*300 - v_q_gin1_off_a*100)/200)
let tq = t_grf1_on - 20n
meas tran v_q_grf1_on_a find v(c1) at=$&tq
let tq = t_grf1_on + 200n
meas tran v_q_grf1_on_b find v(c1) at=$&tq
let tq = t_grf1_on + 600n
meas tran v_q_grf1_on_c find v(c1) at=$&tq
let q_grf1_on_fc = 1e15*cap1*((v_q_grf1_on_b*600 - v_q_grf1_on_c*200)/400 - v_q_grf1_on_a)
let tq = t_grf1_off - 600n
meas tran v_q_grf1_off_a find v(c1) at=$&tq
let tq = t_grf1_off - 200n
meas tran v_q_grf1_off_b find v(c1) at=$&tq
let tq = t_grf1_off + 100n
meas tran v_q_grf1_off_c find v(c1) at=$&tq
let q_grf1_off_fc = 1e15*cap1*(v_q_grf1_off_c - (v_q_grf1_off_b*600 - v_q_grf1_off_a*200)/400)
let tq = t_grf2_on - 20n
meas tran v_q_grf2_on_a find v(c2) at=$&tq
let tq = t_grf2_on + 200n
meas tran v_q_grf2_on_b find v(c2) at=$&tq
let tq = t_grf2_on + 600n
meas tran v_q_grf2_on_c find v(c2) at=$&tq
let q_grf2_on_fc = 1e15*cap2*((v_q_grf2_on_b*600 - v_q_grf2_on_c*200)/400 - v_q_grf2_on_a)
let tq = t_grf2_off - 600n
meas tran v_q_grf2_off_a find v(c2) at=$&tq
let tq = t_grf2_off - 200n
meas tran v_q_grf2_off_b find v(c2) at=$&tq
let tq = t_grf2_off + 100n
meas tran v_q_grf2_off_c find v(c2) at=$&tq
let q_grf2_off_fc = 1e15*cap2*(v_q_grf2_off_c - (v_q_grf2_off_b*600 - v_q_grf2_off_a*200)/400)
print q_rst1_off_fc q_rst2_off_fc q_gin1_on_fc q_gin1_off_fc
print q_grf1_on_fc q_grf1_off_fc q_grf2_on_fc q_grf2_off_fc

* Wake step of each capacitor, C2 ramps extrapolated over the wake as for
* the injections. It is the comparator's and no injection, so it has its own
* figures, with the gap C2 - C1 at the wake beside them.
let t_en_on = -1
meas tran t_en_on when v(en)=$&half rise=1
if t_en_on < 0
  let t_en_on = 9.6u
  let wake_missing = 1
else
  let wake_missing = 0
end
let tq = t_en_on - 350n
meas tran v_wake1_a find v(c1) at=$&tq
meas tran v_wake2_a find v(c2) at=$&tq
let tq = t_en_on - 50n
meas tran v_wake1_b find v(c1) at=$&tq
meas tran v_wake2_b find v(c2) at=$&tq
let tq = t_en_on + 250n
meas tran v_wake1_c find v(c1) at=$&tq
meas tran v_wake2_c find v(c2) at=$&tq
let wake_c1_mv = 1e3*(v_wake1_c - 2*v_wake1_b + v_wake1_a)
let wake_c2_mv = 1e3*(v_wake2_c - 2*v_wake2_b + v_wake2_a)
let wake_c1_fc = 1e12*cap1*wake_c1_mv
let wake_c2_fc = 1e12*cap2*wake_c2_mv
let wake_gap_mv = 1e3*(v_wake2_b - v_wake1_b)
if wake_missing > 0
  echo "the EN edge was not found"
  let wake_c1_mv = 999
  let wake_c2_mv = 999
  let wake_c1_fc = 999
  let wake_c2_fc = 999
end
print wake_c1_mv wake_c2_mv wake_c1_fc wake_c2_fc wake_gap_mv

* IIN at the SIN edges, peak within 200 ns and the value 200 ns later
let iin_uv = 1e6*(v(iin) - v(iin)[0])
let tq = t_gin1_on - 20n
meas tran v_on_a find iin_uv at=$&tq
let tq = t_gin1_on + 200n
meas tran v_on_b find iin_uv at=$&tq
let t1 = t_gin1_on
let t2 = t_gin1_on + 200n
meas tran v_on_max max iin_uv from=$&t1 to=$&t2
meas tran v_on_min min iin_uv from=$&t1 to=$&t2
let tq = t_gin1_off - 20n
meas tran v_off_a find iin_uv at=$&tq
let tq = t_gin1_off + 200n
meas tran v_off_b find iin_uv at=$&tq
let t1 = t_gin1_off
let t2 = t_gin1_off + 200n
meas tran v_off_max max iin_uv from=$&t1 to=$&t2
meas tran v_off_min min iin_uv from=$&t1 to=$&t2
let iin_on_peak_uv = max(v_on_max - v_on_a, v_on_a - v_on_min)
let iin_on_uv = abs(v_on_b - v_on_a)
let iin_off_peak_uv = max(v_off_max - v_off_a, v_off_a - v_off_min)
let iin_off_uv = abs(v_off_b - v_off_a)
print iin_on_peak_uv iin_on_uv iin_off_peak_uv iin_off_uv

* Leakage while both capacitors are held and the comparator is armed, so
* that their coupling plays no part: 2.5 us with C1 near 0.3 V and C2 near
* 0.2 V, doubled to the longest hold of 5 us. C1 stands for the held
* capacitor of the armed states, and C2 below it draws the input current of
* the pair's conducting side, which the accuracy bench sees as a gain error.
meas tran v_leak1_a find v(c1) at=11u
meas tran v_leak1_b find v(c1) at=13.5u
meas tran v_leak2_a find v(c2) at=11u
meas tran v_leak2_b find v(c2) at=13.5u
let leak_c1_fc = 2e15*cap1*(v_leak1_b - v_leak1_a)
let leak_c2_fc = 2e15*cap2*(v_leak2_b - v_leak2_a)
let hold_c1_v = v_leak1_a
let hold_c2_v = v_leak2_a
print leak_c1_fc leak_c2_fc hold_c1_v hold_c2_v

* C2 near 0 V after its reset, over 1.1 us, the longest such hold (Y in
* TV), before C1 ramps. The full hold is simulated and not scaled, because
* the middle node of the reset is still settling when the hold begins.
meas tran v_leak0_a find v(c2) at=3.05u
meas tran v_leak0_b find v(c2) at=4.15u
let leak_zero_fc = 1e15*cap2*(v_leak0_b - v_leak0_a)
let hold_zero_v = v_leak0_a
print leak_zero_fc hold_zero_v

* the row takes the worse of the two holds
let leak_fc = max(abs(leak_c1_fc), abs(leak_zero_fc))
print leak_fc

* SIN edges at 10 nA
alterparam iin=1e-8
reset
tran 1n 2.3u 0 5n
let half = v(vdda)[0]/2
meas tran t_rst_off_10n when v(rst1)=$&half fall=1
meas tran t_gin1_on_10n when v(gin1)=$&half fall=1
meas tran t_gin1_off_10n when v(gin1)=$&half rise=1
let iin_uv = 1e6*(v(iin) - v(iin)[0])
let tq = t_gin1_on_10n - 20n
meas tran v_on_10n_a find iin_uv at=$&tq
let tq = t_gin1_on_10n + 200n
meas tran v_on_10n_b find iin_uv at=$&tq
let t1 = t_gin1_on_10n
let t2 = t_gin1_on_10n + 200n
meas tran v_on_10n_max max iin_uv from=$&t1 to=$&t2
meas tran v_on_10n_min min iin_uv from=$&t1 to=$&t2
let tq = t_gin1_off_10n - 20n
meas tran v_off_10n_a find iin_uv at=$&tq
let tq = t_gin1_off_10n + 200n
meas tran v_off_10n_b find iin_uv at=$&tq
let t1 = t_gin1_off_10n
let t2 = t_gin1_off_10n + 200n
meas tran v_off_10n_max max iin_uv from=$&t1 to=$&t2
meas tran v_off_10n_min min iin_uv from=$&t1 to=$&t2
let iin_on_peak_10n_uv = max(v_on_10n_max - v_on_10n_a, v_on_10n_a - v_on_10n_min)
let iin_on_10n_uv = abs(v_on_10n_b - v_on_10n_a)
let iin_off_peak_10n_uv = max(v_off_10n_max - v_off_10n_a, v_off_10n_a - v_off_10n_min)
let iin_off_10n_uv = abs(v_off_10n_b - v_off_10n_a)
print iin_on_peak_10n_uv iin_on_10n_uv iin_off_peak_10n_uv iin_off_10n_uv
.endc

.end
