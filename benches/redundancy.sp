imtick redundancy margin q = p + d + w of the sequence
* ------------------------------------------------------------------------------
* redundancy.sp  pedestal, comparator delay and latch pulse of one die
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== one case
* The comparator is armed at the pedestal gap as in the comparator mismatch
* bench. Both capacitors start at the common mode and float, the held one
* takes Iref for the pedestal, which ends at 100 ns, EN rises 72.45 ns before
* that and at 100 ns ARM rises and the other capacitor ramps with Iref. The
* pedestal one-shot is fired at 420 ns, after the latch pulse, as FIRE
* follows an event, and TRIG is held for 500 ns.
.param ramp1=0 level=0.2 dirset=0 pedestal=72.45n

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
iramp1  vdda      c1        pwl(0 0 100n 0 101n {iref*ramp1})
iramp2  vdda      c2        pwl(0 0 100n 0 101n {iref*(1-ramp1)})
.ic v(c1)={level} v(c2)={level}

* DIR, EN, ARM and FIRE from the logic through kit buffers on VDDA, 1 ns edges
vdir    dir_drive  0        {dirset*vdd}
ven     en_drive   0        pwl(0 0 27.05n 0 28.05n {vdd})
varm    arm_drive  0        pwl(0 0 99.5n 0 100.5n {vdd})
vfire   fire_drive 0        pwl(0 0 419.5n 0 420.5n {vdd} 919.5n {vdd} 920.5n 0)
xbdir   dir  dir_drive  vdda 0 sg13g2_buf_1
xben    en   en_drive   vdda 0 sg13g2_buf_1
xbarm   arm  arm_drive  vdda 0 sg13g2_buf_1
xbfire  fire fire_drive vdda 0 sg13g2_buf_1
cwfire  fire      0         3f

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

* comparator, both one-shots and the inputs of the logic
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vcomp 0
+       imtick_core
cwout   out       0         3f
xlatch  out pulse vbw vdda 0 imtick_oneshot
cwpulse pulse     0         3f
cload   pulse     0         2.3f
xped    fire pedestal_pulse vbw vdda 0 imtick_oneshot
cwped   pedestal_pulse 0    3f
cinped  pedestal_pulse 0    2.3f

* ================================================================== cases
* Four cases ramp over the pedestal gap, C2 over C1 and C1 over C2, from 0 V
* and from 0.2 V. Each gives d from the crossing to the rise of the latch
* pulse, w as that pulse's width and p as the pedestal pulse's width, and q is
* the worst sum over the cases.
.control
compose ramp1s   values 0    1    0    1
compose levels   values 0    0    0.2  0.2
let worst = -1
let worst_delay = 0
let worst_width = 0
let worst_pedestal = 0
let missing = 0
let false_trips = 0
let k = 0
let value = 0
let half = 0
repeat 4
  let const.value = const.ramp1s[const.k]
  alterparam ramp1 = $&const.value
  alterparam dirset = $&const.value
  let const.value = const.levels[const.k]
  alterparam level = $&const.value
  reset
  tran 0.5n 0.6u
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
  let rise = -1
  let fall = -1
  let pedestal_rise = -1
  let pedestal_fall = -1
  meas tran cross when gap=0 rise=last
  meas tran rise when v(pulse)=$&const.half rise=1 from=20n
  meas tran fall when v(pulse)=$&const.half fall=1 from=20n
  meas tran pedestal_rise when v(pedestal_pulse)=$&const.half rise=1 from=400n
  meas tran pedestal_fall when v(pedestal_pulse)=$&const.half fall=1 from=400n
  if cross < 0 or rise < 0 or fall < rise or pedestal_rise < 0 or pedestal_fall < pedestal_rise
    let const.missing = const.missing + 1
  end

  * The latch pulse must start after the crossing and end before FIRE, or
  * the case measured something else.
  if rise < cross or fall > 420n
    let const.false_trips = const.false_trips + 1
  end
  let delay = rise - cross
  let width = fall - rise
  let pedestal_width = pedestal_fall - pedestal_rise
  let margin = pedestal_width + delay + width
  if margin > const.worst
    let const.worst = margin
    let const.worst_delay = delay
    let const.worst_width = width
    let const.worst_pedestal = pedestal_width
  end
  let case = const.k + 1
  let delay_print = delay * 1e9
  let width_print = width * 1e9
  let pedestal_print = pedestal_width * 1e9
  let margin_print = margin * 1e9
  echo "case $&case: p $&pedestal_print ns, d $&delay_print ns, w $&width_print ns, q $&margin_print ns"
  let const.k = const.k + 1
end
setplot const

* a missing or misplaced measurement fails every figure
if missing > 0 or false_trips > 0
  echo "$&missing measurements did not happen, $&false_trips latch pulses out of place"
  let worst = 1
end
let q_ns = worst * 1e9
let delay_ns = worst_delay * 1e9
let width_ns = worst_width * 1e9
let pedestal_ns = worst_pedestal * 1e9
print q_ns pedestal_ns delay_ns width_ns false_trips
.endc
.end
