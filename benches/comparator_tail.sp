imtick comparator preamp tail over the common mode
* ------------------------------------------------------------------------------
* comparator_tail.sp  preamp tail current from 5 mV to 0.395 V
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== circuit
* Both inputs sit at the common mode through 100 Mohm, awake and not armed.
* The preamp loads carry the whole tail current to VSS, so the sum of their
* voltages gives its change exactly, and the replica, drawn like one load,
* gives its value.
.param vcm=0.005

vdda    vdda      0         {vdd}
ipin    pin       0         {iref}
rpin    pin       0         1g
xbias   pin vbp vcp vbn vcg vbw vdda 0 imtick_bias
cwvbp   vbp       0         15f
cwvcp   vcp       0         15f
cwvbn   vbn       0         12f

vin     drive     0         {vcm}
rinp    drive     c2        100meg
rinm    drive     c1        100meg

ven     en        0         {vdd}
varm    arm       0         0
vdir    dir       0         0
voff    off_drive 0         {vdd}
von     on_drive  0         0
xbgin1  gin1 off_drive vdda 0 sg13g2_buf_1
xbgin2  gin2 off_drive vdda 0 sg13g2_buf_1
xbging  ging off_drive vdda 0 sg13g2_buf_1
xbgrf1  grf1 off_drive vdda 0 sg13g2_buf_1
xbgrf2  grf2 off_drive vdda 0 sg13g2_buf_1
xbgrfg  grfg off_drive vdda 0 sg13g2_buf_1
xbrst1  rst1 on_drive  vdda 0 sg13g2_buf_1
xbrst2  rst2 on_drive  vdda 0 sg13g2_buf_1
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vdda 0
+       imtick_core

* load replica at 2 uA
irep    0         rep       2u
xrep    rep       0         0         rppd w=0.5u l=110u

* Copies of the mirror XP12 and the cascode XP13 sit on the voltages of the
* tail devices, so that their operating point gives the PSP saturation
* voltage vdss. The extracted core renumbers its devices, which the deck
* then could not name. The copies load no node of the core.
bmirror_d   mirror_d   0  v=v(xcore.xcomp.top)
bmirror_g   mirror_g   0  v=v(xcore.xcomp.bias)
bmirror_s   mirror_s   0  v=v(vdda)
xmirror     mirror_d   mirror_g   mirror_s   mirror_s   sg13_lv_pmos w=32u l=0.5u  ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
bcascode_d  cascode_d  0  v=v(xcore.xcomp.tail)
bcascode_g  cascode_g  0  v=v(xcore.xcomp.tail_gate)
bcascode_s  cascode_s  0  v=v(xcore.xcomp.top)
bcascode_b  cascode_b  0  v=v(vdda)
xcascode    cascode_d  cascode_g  cascode_s  cascode_b  sg13_lv_pmos w=16u l=0.25u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* ================================================================== analysis
* The margin of each tail device is its source-drain voltage less vdss, both
* from the copy's PSP operating point, negative below saturation.
.control
let tail_ua = vector(2)
let mirror_mv = vector(2)
let cascode_mv = vector(2)
let pair_mv = vector(2)
let mirror_vdss_mv = vector(2)
let cascode_vdss_mv = vector(2)
let mirror_margin_mv = vector(2)
let cascode_margin_mv = vector(2)
let sums = vector(2)
let ohms = 0
let value = 0
compose levels values 0.005 0.395
let k = 0
repeat 2
  let const.value = const.levels[const.k]
  alterparam vcm = $&const.value
  reset
  op
  let const.ohms = v(rep) / 2e-6
  let const.sums[const.k] = v(xcore.xcomp.outp) + v(xcore.xcomp.outm)
  let const.tail_ua[const.k] = 1e6 * const.sums[const.k] / const.ohms
  let const.mirror_mv[const.k] = 1e3 * (v(vdda) - v(xcore.xcomp.top))
  let const.cascode_mv[const.k] = 1e3 * (v(xcore.xcomp.top) - v(xcore.xcomp.tail))
  let const.pair_mv[const.k] = 1e3 * (v(xcore.xcomp.tail) - max(v(xcore.xcomp.outp), v(xcore.xcomp.outm)))
  let const.mirror_vdss_mv[const.k] = 1e3 * @n.xmirror.nsg13_lv_pmos[vdss]
  let const.cascode_vdss_mv[const.k] = 1e3 * @n.xcascode.nsg13_lv_pmos[vdss]
  let const.mirror_margin_mv[const.k] = 1e3 * (@n.xmirror.nsg13_lv_pmos[vds] - @n.xmirror.nsg13_lv_pmos[vdss])
  let const.cascode_margin_mv[const.k] = 1e3 * (@n.xcascode.nsg13_lv_pmos[vds] - @n.xcascode.nsg13_lv_pmos[vdss])
  let const.k = const.k + 1
end
setplot const

let tail_change_pct = 100 * abs(sums[1] / sums[0] - 1)
if sums[0] < 1e-3
  echo "the preamp is not awake at 5 mV"
  let tail_change_pct = 100
end
let tail_low_ua = tail_ua[0]
let tail_high_ua = tail_ua[1]
let mirror_low_mv = mirror_mv[0]
let mirror_high_mv = mirror_mv[1]
let cascode_low_mv = cascode_mv[0]
let cascode_high_mv = cascode_mv[1]
let pair_low_mv = pair_mv[0]
let pair_high_mv = pair_mv[1]
let mirror_vdss_low_mv = mirror_vdss_mv[0]
let mirror_vdss_high_mv = mirror_vdss_mv[1]
let cascode_vdss_low_mv = cascode_vdss_mv[0]
let cascode_vdss_high_mv = cascode_vdss_mv[1]
let mirror_margin_low_mv = mirror_margin_mv[0]
let mirror_margin_high_mv = mirror_margin_mv[1]
let cascode_margin_low_mv = cascode_margin_mv[0]
let cascode_margin_high_mv = cascode_margin_mv[1]
print tail_low_ua tail_high_ua tail_change_pct mirror_low_mv mirror_high_mv cascode_low_mv cascode_high_mv pair_low_mv pair_high_mv
print mirror_vdss_low_mv mirror_vdss_high_mv cascode_vdss_low_mv cascode_vdss_high_mv
print mirror_margin_low_mv mirror_margin_high_mv cascode_margin_low_mv cascode_margin_high_mv
.endc
.end
