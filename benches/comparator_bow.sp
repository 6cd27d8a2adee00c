imtick comparator input charge: held-input bow and X2 residue gain
* ------------------------------------------------------------------------------
* comparator_bow.sp  held-input change over the range and in X2
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== one case
* C1 starts at the level and C2 at 0 V, both floating with the comparator
* asleep, as when a capacitor leaves reset. At 20 ns EN rises and C2 ramps
* with Iref over C1 (VT, or SREF). For X2 the pulse of that event is
* replayed from a first run: in it EN is low, C1 is reset through the core's
* own reset, DIR rises, and at its end Iref moves from C2 to C1, which ramps
* from 0 V over the held C2.
.param level=0.2 pulse_on=1 pulse_off=2

* supplies and bias
vdda    vdda      0         {vdd}
vcomp   vcomp     0         {vdd}
ipin    pin       0         {iref}
rpin    pin       0         1g
xbias   pin vbp vcp vbn vcg vbw vdda 0 imtick_bias

* bias wiring, as estimated for the top level
cwvbp   vbp       0         15f
cwvcp   vcp       0         15f
cwvbn   vbn       0         12f
cwvbw   vbw       0         12f

* ramp currents with 1 ns edges, and the C1 reset of the core
iramp1  vdda      c1        pwl(0 0 {pulse_off} 0 {pulse_off+1n} {iref})
iramp2  vdda      c2        pwl(0 0 20n 0 21n {iref} {pulse_off} {iref} {pulse_off+1n} 0)
vrst    rst_drive 0         pwl(0 0 {pulse_on} 0 {pulse_on+1n} {vdd} {pulse_off-1n} {vdd} {pulse_off} 0)
xbrst1  rst1 rst_drive vdda 0 sg13g2_buf_1
.ic v(c1)={level} v(c2)=0

* DIR and EN from the logic through kit buffers on VDDA, 1 ns edges
vdir    dir_drive 0         pwl(0 0 {pulse_on+5n} 0 {pulse_on+6n} {vdd})
ven     en_drive  0         pwl(0 0 19.5n 0 20.5n {vdd} {pulse_on} {vdd} {pulse_on+1n} 0
+                               {pulse_off-0.5n} 0 {pulse_off+0.5n} {vdd})
xbdir   dir dir_drive vdda 0 sg13g2_buf_1
xben    en  en_drive  vdda 0 sg13g2_buf_1

* comparator, latch one-shot and the input of the logic
* steering gates held off through kit buffers on VDDA, resets open
voff    off_drive 0         {vdd}
von     on_drive  0         0
xbgin1  gin1 off_drive vdda 0 sg13g2_buf_1
xbgin2  gin2 off_drive vdda 0 sg13g2_buf_1
xbging  ging off_drive vdda 0 sg13g2_buf_1
xbgrf1  grf1 off_drive vdda 0 sg13g2_buf_1
xbgrf2  grf2 off_drive vdda 0 sg13g2_buf_1
xbgrfg  grfg off_drive vdda 0 sg13g2_buf_1
xbrst2  rst2 on_drive  vdda 0 sg13g2_buf_1
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en en out vbn vcomp 0
+       imtick_core
cwout   out       0         3f
xlatch  out pulse vbw vdda 0 imtick_oneshot
cwpulse pulse     0         3f
cload   pulse     0         2.3f

* ================================================================== sweep
* Held change: C1 at the crossing less C1 just before EN, at eight levels.
* Its deviation from the straight line through the two end levels is the
* bow, in LSB of 0.325 mV (one LSB of charge on 1.5 pF). The residue gain of
* X2 is one plus the ratio of the time C1 takes Iref in X2 to the time C2
* took it in VT and in the pulse, 2 for a comparator whose inputs draw only
* a charge set by their own voltage; the equivalent rise of the held C2 is
* printed beside it.
* At the default chgtol the kit's PSP build stalled this deck at tt_1v20_27c
* on the extracted core (time step too small at the pin, 5.66 us), so the
* deck tightens it.
.option chgtol=1e-15
.control
compose levels values 0.005 0.02 0.05 0.1 0.15 0.2 0.3 0.395
compose x2levels values 0.02 0.15 0.3
let count = length(levels)
let changes = levels * 0
let k = 0
let value = 0
let change = 0
let stop = 0
let missing = 0
let gain_worst = 2
let rise_worst = 0
let last = 0
let on = 0
let off = 0
let time_y = 0
let time_x = 0
let held_y = 0
let gain_case = 0
let rise_case = 0
alterparam pulse_on = 1
alterparam pulse_off = 2
repeat $&count
  let const.value = const.levels[const.k]
  alterparam level = $&const.value
  let const.stop = 0.3u + const.value / 50e3
  reset
  tran 0.5n $&const.stop
  let tc = -1
  let before = -1
  let at_cross = -1
  meas tran tc when v(c2)=v(c1) cross=1
  meas tran before find v(c1) at=19n
  if tc < 0
    let const.missing = const.missing + 1
  else
    meas tran at_cross find v(c1) at=$&tc
  end
  let const.change = at_cross - before
  let change_print = const.change * 1e3
  echo "level $&const.value V: held change $&change_print mV"
  let const.changes = const.changes + (vector(const.count) eq const.k) * const.change
  let const.k = const.k + 1
end

* X2, two runs a level
let k = 0
repeat 3
  let const.value = const.x2levels[const.k]
  alterparam level = $&const.value
  alterparam pulse_on = 1
  alterparam pulse_off = 2
  let const.stop = 0.4u + const.value / 50e3
  reset
  tran 0.5n $&const.stop
  let half = v(vdda)[0] / 2
  let rise = -1
  let fall = -1
  meas tran rise when v(pulse)=$&half rise=1 from=20n
  meas tran fall when v(pulse)=$&half fall=1 from=$&rise
  if rise < 0 or fall < 0
    let const.missing = const.missing + 1
    let rise = 0.5u
    let fall = 0.6u
  end
  let const.on = rise
  let const.off = fall
  alterparam pulse_on = $&const.on
  alterparam pulse_off = $&const.off
  let const.stop = 2 * const.off + 0.2u
  reset
  tran 0.5n $&const.stop
  let cross_x = -1
  meas tran cross_x when v(c1)=v(c2) cross=1 from=$&const.off
  if cross_x < 0
    let const.missing = const.missing + 1
    let cross_x = const.off
  end
  meas tran held_at find v(c2) at=$&cross_x
  let const.time_y = const.off - 20n
  let const.time_x = cross_x - const.off - 0.5n
  let const.held_y = held_at
  let const.gain_case = 1 + const.time_x / const.time_y
  let const.rise_case = const.held_y * (const.time_x / const.time_y - 1)
  let rise_print = const.rise_case * 1e3
  echo "X2 at $&const.value V: residue gain $&const.gain_case, held C2 rises by $&rise_print mV equivalent"
  if abs(const.gain_case - 2) > abs(const.gain_worst - 2)
    let const.gain_worst = const.gain_case
  end
  if abs(const.rise_case) > abs(const.rise_worst)
    let const.rise_worst = const.rise_case
  end
  let const.k = const.k + 1
end
setplot const

* end-point line and bow
let slope = (changes[count - 1] - changes[0]) / (levels[count - 1] - levels[0])
let line = changes[0] + slope * (levels - levels[0])
let deviation = changes - line
let bow_lsb = vecmax(abs(deviation)) / 0.325e-3
let held_slope_pct = slope * 100
let held_step_mv = changes[0] * 1e3
let residue_gain = gain_worst
let x2_rise_mv = rise_worst * 1e3

* a missing measurement fails every figure
if missing > 0
  echo "$&missing measurements did not happen"
  let bow_lsb = 99
  let residue_gain = 99
  let x2_rise_mv = 99
end
print bow_lsb held_slope_pct held_step_mv residue_gain x2_rise_mv
.endc
.end
