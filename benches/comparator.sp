imtick comparator crossing-to-pulse delay, rearm and held-input follow
* ------------------------------------------------------------------------------
* comparator.sp  comparator and latch one-shot in the drawn core
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== one case
* The control block below sets these for each case and reruns. C1 and C2
* start from .ic and then float, as in the converter. Only the ramping
* capacitor gets iref, so its slope follows the corner's capacitance.
.param ramp1=0 held=0.2 start=0.14 dirold=0 dirnew=0 tlow=3u tdir=80n tarm=4u
.param tramp=92.45n tfirst=92.45n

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

* Ramp current into the core's capacitor ports, which carry the wiring of
* the drawn pair. The steering stays off, its sources on VDDA.
iramp1  vdda      c1        pwl(0 0 {tramp} 0 {tramp+1n} {iref*ramp1})
iramp2  vdda      c2        pwl(0 0 {tramp} 0 {tramp+1n} {iref*(1-ramp1)})
.ic v(c1)={ramp1*start+(1-ramp1)*held} v(c2)={ramp1*held+(1-ramp1)*start}

* steering gates held off through kit buffers on VDDA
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

* DIR and EN from the logic through kit buffers on VDDA, 1 ns edges
vdir    dir_drive 0         pwl(0 {dirold*vdd} {tdir-0.5n} {dirold*vdd} {tdir+0.5n} {dirnew*vdd})
ven     en_drive  0         pwl(0 0 19.5n 0 20.5n {vdd} {tlow-0.5n} {vdd} {tlow+0.5n} 0
+                               {tarm-0.5n} 0 {tarm+0.5n} {vdd})
varm    arm_drive 0         pwl(0 0 {tfirst-0.5n} 0 {tfirst+0.5n} {vdd} {tlow-0.5n} {vdd} {tlow+0.5n} 0
+                               {tarm-0.5n} 0 {tarm+0.5n} {vdd})
xbdir   dir dir_drive vdda 0 sg13g2_buf_1
xben    en  en_drive  vdda 0 sg13g2_buf_1
xbarm   arm arm_drive vdda 0 sg13g2_buf_1

* core with its own comparator supply, one-shot and the input of the logic
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vcomp 0
+       imtick_core
cwout   out       0         3f
xlatch  out pulse vbw vdda 0 imtick_oneshot
cwpulse pulse     0         3f
cload   pulse     0         2.3f

* ================================================================== cases
* In cases 1 to 6 the preamp wakes at 20 ns and the latch is armed a
* pedestal later, at 92.45 ns, when the ramp starts, as in VT and SREF. They
* ramp from 0 V to 5 mV, the lowest crossing, and to 0.2 V, and from 0.135 V
* to 0.395 V, C2 over C1 and then C1 over C2. Cases 7 and 8 ramp from 0 s,
* are armed at 55 ns and trip the old way at once, drop EN and ARM at
* 120 ns, swap DIR at 140 ns and wake and rearm at 260 ns, as at the end of
* an event pulse, when the inputs are reversed by 83 mV and 22 mV at the
* nominal ramp.
.control
compose ramp1s   values 0     0    0     1     1    1     1      0
compose helds    values 0.005 0.2  0.395 0.005 0.2  0.395 0.1043 0.0433
compose starts   values 0     0    0.135 0     0    0.135 0      0
compose dirolds  values 0     0    0     1     1    1     0      1
compose dirnews  values 0     0    0     1     1    1     1      0
compose tlows    values 5u    5u   5u    5u    5u   5u    120n   120n
compose tdirs    values 80n   80n  80n   80n   80n  80n   140n   140n
compose tarms    values 6u    6u   6u    6u    6u   6u    260n   260n
compose tramps   values 92.45n 92.45n 92.45n 92.45n 92.45n 92.45n 0 0
compose tfirsts  values 92.45n 92.45n 92.45n 92.45n 92.45n 92.45n 55n 55n
compose tstops   values 0.5u 4u   5u    0.5u 4u   5u    2.5u   1u
let worst = -1
let rearm_worst = -1
let false_trips = 0
let missing = 0
let supply = 0
let asleep = 0
let step_worst = 0
let far_worst = 0
let near_worst = 0
let k = 0
let value = 0
let tstop = 0
let tarm = 0
let after = 0
let half = 0
repeat 8
  let const.value = const.ramp1s[const.k]
  alterparam ramp1 = $&const.value
  let const.value = const.helds[const.k]
  alterparam held = $&const.value
  let const.value = const.starts[const.k]
  alterparam start = $&const.value
  let const.value = const.dirolds[const.k]
  alterparam dirold = $&const.value
  let const.value = const.dirnews[const.k]
  alterparam dirnew = $&const.value
  let const.value = const.tlows[const.k]
  alterparam tlow = $&const.value
  let const.value = const.tdirs[const.k]
  alterparam tdir = $&const.value
  let const.value = const.tramps[const.k]
  alterparam tramp = $&const.value
  let const.value = const.tfirsts[const.k]
  alterparam tfirst = $&const.value
  let const.tarm = const.tarms[const.k]
  alterparam tarm = $&const.tarm
  let const.tstop = const.tstops[const.k]
  let const.after = 20n
  if const.tarm < 1u
    let const.after = const.tarm
  end
  reset
  tran 0.5n $&const.tstop
  let const.half = v(vdda)[0] / 2

  * A failed meas leaves its vector unset, so each one starts from -1.
  let cross = -1
  let first = -1
  let fire = -1
  meas tran cross when v(c2)=v(c1) cross=1
  meas tran first when v(pulse)=$&const.half rise=1 from=20n
  meas tran fire when v(pulse)=$&const.half rise=1 from=$&const.after
  if cross < 0 or first < 0 or fire < 0
    let const.missing = const.missing + 1
  end
  let delay = fire - cross
  let const.worst = max(const.worst, delay)

  * a pulse before its crossing is a false trip
  if delay < 0
    let const.false_trips = const.false_trips + 1
  end
  if const.tarm < 1u
    let const.rearm_worst = max(const.rearm_worst, delay)
    * a rearm case that did not trip the old way tests nothing, and counts too
    if first > const.tarm
      let const.false_trips = const.false_trips + 1
    end
  else
    * Awake from 0.5 us to the pulse, in the long ramps, away from the
    * wake; asleep before EN rises.
    let supply_case = 0
    let asleep_case = 0
    meas tran asleep_case avg i(vcomp) from=5n to=19n
    let const.asleep = max(const.asleep, -asleep_case)
    if first > 1u
      meas tran supply_case avg i(vcomp) from=0.5u to=$&first
      let const.supply = max(const.supply, -supply_case)
    end
  end

  * Held-input follow, far from balance and over the last 60 mV. Both are
  * taken from 300 ns, after the step that the waking preamp puts on both
  * capacitors, and the step is printed on its own.
  let far = 0
  let near = 0
  let step = 0
  if const.starts[const.k] > 0 or const.helds[const.k] > 0.1
    let held_node = v(c1)
    let ramp_node = v(c2)
    if const.ramp1s[const.k] > 0.5
      let held_node = v(c2)
      let ramp_node = v(c1)
    end
    let gap = ramp_node - held_node
    let near_at = -1
    meas tran near_at when gap=-0.06 cross=1
    if near_at < 0
      let const.missing = const.missing + 1
    end
    let held_ref = -1
    let ramp_ref = -1
    meas tran held_ref find held_node at=300n
    meas tran ramp_ref find ramp_node at=300n
    meas tran held_near find held_node at=$&near_at
    meas tran held_cross find held_node at=$&cross
    let step = held_ref - held_node[0]
    let const.step_worst = max(const.step_worst, abs(step))
    let far = (held_near - held_ref) / (held_near - 0.06 - ramp_ref)
    let near = (held_cross - held_near) / (held_cross - held_near + 0.06)
    let const.far_worst = max(const.far_worst, abs(far))
    let const.near_worst = max(const.near_worst, abs(near))
  end
  let case = const.k + 1
  let delay_print = delay * 1e9
  let far_print = far * 100
  let near_print = near * 100
  let step_print = step * 1e3
  echo "case $&case: delay $&delay_print ns, wake step $&step_print mV, held input follows $&far_print % far from balance, $&near_print % near"
  let const.k = const.k + 1
end
setplot const

* a missing measurement fails every figure
if missing > 0
  echo "$&missing measurements did not happen"
  let worst = 1
  let far_worst = 1
end
let delay_ns = worst * 1e9
let rearm_delay_ns = rearm_worst * 1e9
let supply_ua = supply * 1e6
let asleep_ua = asleep * 1e6
let held_step_mv = step_worst * 1e3
let follow_far_pct = far_worst * 100
let follow_near_pct = near_worst * 100
let follow_pct = max(follow_far_pct, follow_near_pct)
print delay_ns rearm_delay_ns false_trips supply_ua asleep_ua held_step_mv follow_pct follow_far_pct follow_near_pct
.endc
.end
