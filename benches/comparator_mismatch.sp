imtick comparator delay, false trips and trip point at the pedestal gap
* ------------------------------------------------------------------------------
* comparator_mismatch.sp  comparator armed at the smallest pedestal gap
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== one case
* Both capacitors start at the common mode and float. The held capacitor
* takes Iref for the pedestal, which ends at 100 ns, so the gap is the real
* one at the corner's capacitance. EN rises 72.45 ns before 100 ns, at the
* TV edge of an event that falls just before it, and at 100 ns ARM rises and
* the other capacitor ramps with Iref, or with Iref/25 for the trip point.
.param ramp1=0 level=0.2 dirset=0 rate=1 pedestal=72.45n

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

* pedestal and ramp currents, 1 ns edges, and the capacitor pair
iped1   vdda      c1        pwl(0 0 {99n-pedestal} 0 {100n-pedestal} {iref*(1-ramp1)} 99n {iref*(1-ramp1)}
+                               100n 0)
iped2   vdda      c2        pwl(0 0 {99n-pedestal} 0 {100n-pedestal} {iref*ramp1} 99n {iref*ramp1}
+                               100n 0)
iramp1  vdda      c1        pwl(0 0 100n 0 101n {iref*rate*ramp1})
iramp2  vdda      c2        pwl(0 0 100n 0 101n {iref*rate*(1-ramp1)})
.ic v(c1)={level} v(c2)={level}

* DIR and EN from the logic through kit buffers on VDDA, 1 ns edges
vdir    dir_drive 0         {dirset*vdd}
ven     en_drive  0         pwl(0 0 27.05n 0 28.05n {vdd})
varm    arm_drive 0         pwl(0 0 99.5n 0 100.5n {vdd})
xbdir   dir dir_drive vdda 0 sg13g2_buf_1
xben    en  en_drive  vdda 0 sg13g2_buf_1
xbarm   arm arm_drive vdda 0 sg13g2_buf_1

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
xbrst1  rst1 on_drive  vdda 0 sg13g2_buf_1
xbrst2  rst2 on_drive  vdda 0 sg13g2_buf_1
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vcomp 0
+       imtick_core
cwout   out       0         3f
xlatch  out pulse vbw vdda 0 imtick_oneshot
cwpulse pulse     0         3f
cload   pulse     0         2.3f

* ================================================================== cases
* Cases 1 to 4 ramp at Iref over the pedestal gap, C2 over C1 and C1 over
* C2, from 0 V and from 0.2 V. Case 5 starts 1 mV apart and ramps at
* Iref/25, where the lag of the amplifiers is worth about 0.1 mV, and gives
* the trip point: C2 less C1 when OUT rises, positive after balance. Its
* 1.6 us reach a trip point 3.5 mV late.
.control
compose ramp1s   values 0    1    0    1    0
compose levels   values 0    0    0.2  0.2  0.2
compose rates    values 1    1    1    1    0.04
compose peds     values 72.45n 72.45n 72.45n 72.45n 13.5n
compose tstops   values 0.3u 0.3u 0.3u 0.3u 1.6u
let worst = -1
let earliest = 1
let false_trips = 0
let missing = 0
let gap_low = 1
let trip_mv = 0
let k = 0
let value = 0
let tstop = 0
let half = 0
repeat 5
  let const.value = const.ramp1s[const.k]
  alterparam ramp1 = $&const.value
  alterparam dirset = $&const.value
  let const.value = const.levels[const.k]
  alterparam level = $&const.value
  let const.value = const.rates[const.k]
  alterparam rate = $&const.value
  let const.value = const.peds[const.k]
  alterparam pedestal = $&const.value
  let const.tstop = const.tstops[const.k]
  reset
  tran 0.5n $&const.tstop
  let const.half = v(vdda)[0] / 2
  let ramp_node = v(c2)
  let held_node = v(c1)
  if const.ramp1s[const.k] > 0.5
    let ramp_node = v(c1)
    let held_node = v(c2)
  end
  let gap = ramp_node - held_node

  * A failed meas leaves its vector unset, so each one starts from -1.
  let cross = -1
  let fire = -1
  let gap_arm = 1
  meas tran cross when gap=0 rise=last
  meas tran fire when v(pulse)=$&const.half rise=1 from=20n
  meas tran gap_arm find gap at=100n
  if cross < 0 or fire < 0
    let const.missing = const.missing + 1
  end
  let case = const.k + 1
  let gap_print = -gap_arm * 1e3
  if const.rates[const.k] > 0.5
    let delay = fire - cross
    let const.worst = max(const.worst, delay)
    let const.gap_low = min(const.gap_low, -gap_arm)
    let const.earliest = min(const.earliest, delay)
    * a pulse before its crossing is a false trip
    if delay < 0
      let const.false_trips = const.false_trips + 1
    end
    let delay_print = delay * 1e9
    echo "case $&case: gap $&gap_print mV at ARM, delay $&delay_print ns"
  else
    let tripped = -1
    let trip = 0
    meas tran tripped when v(out)=$&const.half rise=1 from=20n
    if tripped < 0
      let const.missing = const.missing + 1
    else
      meas tran trip find gap at=$&tripped
    end
    let trip_print = trip * 1e3
    let const.trip_mv = trip_print
    echo "case $&case: gap $&gap_print mV at ARM, trip point $&trip_print mV"
  end
  let const.k = const.k + 1
end
setplot const

* a missing measurement fails every figure
if missing > 0
  echo "$&missing measurements did not happen"
  let worst = 1
  let earliest = -1
  let false_trips = 99
  let trip_mv = 99
end
let delay_ns = worst * 1e9
let delay_min_ns = earliest * 1e9
let gap_mv = gap_low * 1e3
print delay_ns delay_min_ns false_trips gap_mv trip_mv
.endc
.end
