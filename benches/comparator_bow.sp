imtick comparator residual: event-time bow over the held level, VT and X2
* ------------------------------------------------------------------------------
* comparator_bow.sp  event time against charge time, in sequence
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/imtick_core.spice
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== one case
* Both capacitors leave reset at trel with the preamp asleep. The held one
* takes Iref for tcharge, which ends at tramp, where the other one starts to
* ramp with Iref and the latch is armed. EN rises a pedestal before tramp.
* swap = 0 holds C1, as in SREF and in VT of an even iteration, and swap = 1
* holds C2. For X2 the VT pulse is replayed between pulse_on and pulse_off:
* EN and ARM are low, DIR swaps and the held capacitor of VT is reset, and at
* the end EN and ARM rise and Iref moves from the VT ramp to the capacitor
* just released.
.param swap=0 trel=20n tcharge=1u tramp=1.02u pedestal=72n
+      pulse_on=1 pulse_off=2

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

* held charge, VT ramp and X2 ramp, 1 ns edges
ihold1  vdda      c1        pwl(0 0 {tramp-tcharge-0.5n} 0 {tramp-tcharge+0.5n} {iref*(1-swap)}
+                               {tramp-0.5n} {iref*(1-swap)} {tramp+0.5n} 0
+                               {pulse_off} 0 {pulse_off+1n} {iref*(1-swap)})
ihold2  vdda      c2        pwl(0 0 {tramp-tcharge-0.5n} 0 {tramp-tcharge+0.5n} {iref*swap}
+                               {tramp-0.5n} {iref*swap} {tramp+0.5n} 0
+                               {pulse_off} 0 {pulse_off+1n} {iref*swap})
iramp1  vdda      c1        pwl(0 0 {tramp-0.5n} 0 {tramp+0.5n} {iref*swap}
+                               {pulse_off} {iref*swap} {pulse_off+1n} 0)
iramp2  vdda      c2        pwl(0 0 {tramp-0.5n} 0 {tramp+0.5n} {iref*(1-swap)}
+                               {pulse_off} {iref*(1-swap)} {pulse_off+1n} 0)

* resets of the core, through kit buffers on VDDA
vrst1   rst1_drive 0        pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0
+                               {pulse_on} 0 {pulse_on+1n} {vdd*(1-swap)}
+                               {pulse_off-1n} {vdd*(1-swap)} {pulse_off} 0)
vrst2   rst2_drive 0        pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0
+                               {pulse_on} 0 {pulse_on+1n} {vdd*swap}
+                               {pulse_off-1n} {vdd*swap} {pulse_off} 0)
xbrst1  rst1 rst1_drive vdda 0 sg13g2_buf_1
xbrst2  rst2 rst2_drive vdda 0 sg13g2_buf_1

* DIR, EN and ARM from the logic through kit buffers on VDDA
vdir    dir_drive 0         pwl(0 {vdd*swap} {pulse_on+5n} {vdd*swap} {pulse_on+6n} {vdd*(1-swap)})
ven     en_drive  0         pwl(0 0 {tramp-pedestal-0.5n} 0 {tramp-pedestal+0.5n} {vdd}
+                               {pulse_on} {vdd} {pulse_on+1n} 0
+                               {pulse_off-0.5n} 0 {pulse_off+0.5n} {vdd})
varm    arm_drive 0         pwl(0 0 {tramp-0.5n} 0 {tramp+0.5n} {vdd}
+                               {pulse_on} {vdd} {pulse_on+1n} 0
+                               {pulse_off-0.5n} 0 {pulse_off+0.5n} {vdd})
xbdir   dir dir_drive vdda 0 sg13g2_buf_1
xben    en  en_drive  vdda 0 sg13g2_buf_1
xbarm   arm arm_drive vdda 0 sg13g2_buf_1

* steering gates held off through kit buffers on VDDA
voff    off_drive 0         {vdd}
xbgin1  gin1 off_drive vdda 0 sg13g2_buf_1
xbgin2  gin2 off_drive vdda 0 sg13g2_buf_1
xbging  ging off_drive vdda 0 sg13g2_buf_1
xbgrf1  grf1 off_drive vdda 0 sg13g2_buf_1
xbgrf2  grf2 off_drive vdda 0 sg13g2_buf_1
xbgrfg  grfg off_drive vdda 0 sg13g2_buf_1

* comparator, latch one-shot and the input of the logic
xcore   vdda vdda c1 c2 gin1 gin2 ging grf1 grf2 grfg rst1 rst2 vcg dir en arm out vbn vcomp 0
+       imtick_core
cwout   out       0         3f
xlatch  out pulse vbw vdda 0 imtick_oneshot
cwpulse pulse     0         3f
cload   pulse     0         2.3f

* ================================================================== sweep
* A first run gives the capacitance that the held capacitor presents while
* the preamp sleeps, which sets the charge time of each level, and the latch
* one-shot's width, which stands for the pedestal because the pedestal
* one-shot is of the same design.
* The error is the event (the falling edge of the pulse, which the logic
* counts) less the ramp's start, less the time for which the held capacitor
* took Iref. It holds the ramp-time error at the crossing, the crossing-to-
* pulse delay and the pulse width. Its deviation from the line through the
* two end levels is the bow, in LSB of 3.906 ns (Iref for one LSB of charge).
* The held change is the held input's move from the ramp's start to the
* crossing, in LSB of 0.325 mV (one LSB of charge on 1.5 pF).
* At the default chgtol the kit's PSP build stalled the previous cut of this
* deck at tt_1v20_27c on the extracted core (time step too small at the pin),
* so the deck tightens it. The largest step is 4 ns, which gave the delays
* of 0.5 ns within 0.1 ns, while 10 ns moved a delay by 14 ns.
.option chgtol=1e-15
.save v(vdda) v(c1) v(c2) v(pulse)
.csparam ramp_current = {iref}
.control
compose levels values 0.005 0.02 0.05 0.1 0.15 0.2 0.3 0.395
let count = length(levels)
let cases = 4 * count
let lsb_time = 3.906e-9
let lsb_volt = 0.325e-3
let errors = vector(cases) * 0
let delays = vector(cases) * 0
let ramp_errors = vector(cases) * 0
let helds = vector(cases) * 0
let abscissa = vector(cases) * 0
let missing = 0
let false_trips = 0
let crossed_at_arm = 0
let replay_worst = 0
let gain_worst = 2
let rise_worst = 0
let capacitance = 1.5e-12
let pedestal = 72e-9
let half = 0
let k = 0
let side = 0
let slot = 0
let value = 0
let stop = 0
let tcharge = 0
let tramp = 0
let on = 0
let off = 0
let x2start = 0
let time_y = 0
let swap_now = 0
let trel = 20e-9
let first = 1
let done = 0
let lead = 0
let width = 0

* ---------------------------------------------------------------- calibration
alterparam swap = 0
alterparam tcharge = 200n
alterparam tramp = 220n
alterparam pedestal = 60n
alterparam pulse_on = 1
alterparam pulse_off = 2
reset
tran 0.5n 0.65u 0 4n
let const.half = v(vdda)[0] / 2
let va = -1
let vb = -1
let rise = -1
let fall = -1
meas tran va find v(c1) at=40n
meas tran vb find v(c1) at=140n
meas tran rise when v(pulse)=$&const.half rise=1 from=220n
meas tran fall when v(pulse)=$&const.half fall=1 from=$&rise
if rise < 0 or fall < 0 or vb <= va
  let const.missing = const.missing + 1
else
  let const.capacitance = const.ramp_current * 100e-9 / (vb - va)
  let const.pedestal = fall - rise
end
let cap_pf = const.capacitance * 1e12
let pedestal_ns = const.pedestal * 1e9
echo "calibration: held capacitance $&cap_pf pF, one-shot width $&pedestal_ns ns"
alterparam pedestal = $&const.pedestal

* ---------------------------------------------------------------- cases
repeat 2
  let const.k = 0
  repeat $&count
    let const.tcharge = const.levels[const.k] * const.capacitance / const.ramp_current
    let const.tramp = const.trel + max(const.tcharge, const.pedestal + 10e-9)
    alterparam swap = $&const.side
    alterparam tcharge = $&const.tcharge
    alterparam tramp = $&const.tramp

    * The replay must follow the pulse, as the logic does, because ARM falling
    * before the decision cuts it. At ff_1v32_70c two runs with the same times
    * decided 2 ns apart, so the replay starts 4 ns after the pulse that the
    * previous level predicts, or 5 ns after the pulse of a first run of VT
    * alone. That run is made at the first level and wherever the prediction
    * came less than 0.5 ns or more than 8 ns after the pulse.
    let const.first = const.k eq 0
    let const.done = 0
    repeat 2
      if const.done < 0.5
        if const.first > 0.5
          alterparam pulse_on = 1
          alterparam pulse_off = 2
          let const.stop = const.tramp + const.tcharge + 0.25e-6
          reset
          tran 0.5n $&const.stop 0 4n
          let rise = -1
          let fall = -1
          meas tran rise when v(pulse)=$&const.half rise=1 from=$&const.tramp
          meas tran fall when v(pulse)=$&const.half fall=1 from=$&rise
          if rise < 0 or fall < 0
            let const.missing = const.missing + 1
            let rise = const.stop
            let fall = const.stop + 90e-9
          end
          let const.on = rise + 5e-9
          let const.off = fall + 5e-9
        else
          let const.on = const.tramp + const.tcharge + const.lead + 4e-9
          let const.off = const.on + const.width + 1e-9
        end

        * VT with X2 replayed
        alterparam pulse_on = $&const.on
        alterparam pulse_off = $&const.off
        let const.x2start = const.off + 0.5e-9
        let const.time_y = const.x2start - const.tramp
        let const.stop = const.x2start + const.time_y + 0.25e-6
        reset
        tran 0.5n $&const.stop 0 4n
        let rise = -1
        let fall = -1
        meas tran rise when v(pulse)=$&const.half rise=1 from=$&const.tramp
        meas tran fall when v(pulse)=$&const.half fall=1 from=$&rise
        let late = const.on - rise
        if const.first < 0.5 and (rise < 0 or fall < 0 or late < 0.5e-9 or late > 8e-9)
          let const.first = 1
        else
          let const.done = 1
        end
      end
    end
    let held_node = v(c1)
    let ramp_node = v(c2)
    if const.side > 0.5
      let held_node = v(c2)
      let ramp_node = v(c1)
    end
    let gap = ramp_node - held_node

    * VT: crossing, pulse and held change
    let cross = -1
    let gap_arm = 0
    let held_start = -1
    let held_cross = -1
    meas tran gap_arm find gap at=$&const.tramp
    meas tran cross when v(c2)=v(c1) cross=1 from=$&const.tramp
    if gap_arm >= 0
      let cross = const.tramp
      let const.crossed_at_arm = const.crossed_at_arm + 1
    end
    if cross < 0 or rise < 0 or fall < 0 or rise > const.on or fall > const.off
      let const.missing = const.missing + 1
      let cross = const.tramp
    end
    meas tran held_start find held_node at=$&const.tramp
    meas tran held_cross find held_node at=$&cross
    let const.replay_worst = max(const.replay_worst, abs(rise - const.on))
    let const.replay_worst = max(const.replay_worst, abs(fall - const.off))
    let const.lead = rise - const.tramp - const.tcharge
    let const.width = fall - rise
    let const.slot = 2 * const.side * const.count + const.k
    let mark = vector(const.cases) eq const.slot
    let vt_delay = rise - cross
    let vt_ramp = cross - const.tramp - const.tcharge
    let vt_error = fall - const.tramp - const.tcharge
    let vt_held = held_cross - held_start
    if vt_delay < 0
      let const.false_trips = const.false_trips + 1
    end
    let const.errors = const.errors + mark * vt_error
    let const.delays = const.delays + mark * vt_delay
    let const.ramp_errors = const.ramp_errors + mark * vt_ramp
    let const.helds = const.helds + mark * vt_held
    let const.abscissa = const.abscissa + mark * const.tcharge

    * X2: the capacitor reset in the pulse ramps over the VT ramp, now held
    let cross_x = -1
    let rise_x = -1
    let fall_x = -1
    let held_x_start = -1
    let held_x_cross = -1
    meas tran cross_x when v(c2)=v(c1) cross=1 from=$&const.x2start
    meas tran rise_x when v(pulse)=$&const.half rise=1 from=$&const.x2start
    meas tran fall_x when v(pulse)=$&const.half fall=1 from=$&rise_x
    if cross_x < 0 or rise_x < 0 or fall_x < 0
      let const.missing = const.missing + 1
      let cross_x = const.x2start
    end
    meas tran held_x_start find ramp_node at=$&const.x2start
    meas tran held_x_cross find ramp_node at=$&cross_x
    let const.slot = const.slot + const.count
    let mark = vector(const.cases) eq const.slot
    let x2_delay = rise_x - cross_x
    let x2_ramp = cross_x - const.x2start - const.time_y
    let x2_error = fall_x - const.x2start - const.time_y
    let x2_held = held_x_cross - held_x_start
    if x2_delay < 0
      let const.false_trips = const.false_trips + 1
    end
    let const.errors = const.errors + mark * x2_error
    let const.delays = const.delays + mark * x2_delay
    let const.ramp_errors = const.ramp_errors + mark * x2_ramp
    let const.helds = const.helds + mark * x2_held
    let const.abscissa = const.abscissa + mark * const.time_y

    * residue gain of X2, 2 for inputs that draw only a charge set by their
    * own voltage, and the equivalent rise of the held capacitor
    let time_x = cross_x - const.x2start
    let gain_case = 1 + time_x / const.time_y
    let rise_case = held_x_cross * (time_x / const.time_y - 1)
    if abs(gain_case - 2) > abs(const.gain_worst - 2)
      let const.gain_worst = gain_case
    end
    if abs(rise_case) > abs(const.rise_worst)
      let const.rise_worst = rise_case
    end

    let level_print = held_start
    let vt_delay_print = vt_delay * 1e9
    let vt_error_print = vt_error / const.lsb_time
    let vt_held_print = vt_held * 1e3
    let x2_level_print = held_x_start
    let x2_delay_print = x2_delay * 1e9
    let x2_error_print = x2_error / const.lsb_time
    let gain_print = gain_case
    echo "swap $&const.side VT at $&level_print V: delay $&vt_delay_print ns, error $&vt_error_print LSB, held change $&vt_held_print mV"
    echo "swap $&const.side X2 at $&x2_level_print V: delay $&x2_delay_print ns, error $&x2_error_print LSB, residue gain $&gain_print"
    let const.k = const.k + 1
  end
  let const.side = const.side + 1
end
setplot const

* ---------------------------------------------------------------- bows
* Sets of eight, in order: VT holding C1, X2 ramping C1, VT holding C2 and
* X2 ramping C2.
let bow_worst = 0
let delay_bow_worst = 0
let ramp_bow_worst = 0
let held_bow_worst = 0
let delay_spread = 0
let set = 0
repeat 4
  let first = set * count
  let last = first + count - 1
  let inside = (vector(cases) ge first) * (vector(cases) le last)
  let run = abscissa - abscissa[first]
  let span = abscissa[last] - abscissa[first]
  let line = errors[first] + run * (errors[last] - errors[first]) / span
  let bow_worst = max(bow_worst, vecmax(abs(errors - line) * inside))
  let line = delays[first] + run * (delays[last] - delays[first]) / span
  let delay_bow_worst = max(delay_bow_worst, vecmax(abs(delays - line) * inside))
  let line = ramp_errors[first] + run * (ramp_errors[last] - ramp_errors[first]) / span
  let ramp_bow_worst = max(ramp_bow_worst, vecmax(abs(ramp_errors - line) * inside))
  let line = helds[first] + run * (helds[last] - helds[first]) / span
  let held_bow_worst = max(held_bow_worst, vecmax(abs(helds - line) * inside))
  let in_set = delays * inside + 1 * (1 - inside) * vecmax(delays * inside)
  let delay_spread = max(delay_spread, vecmax(delays * inside) - vecmin(in_set))
  let set = set + 1
end
let bow_lsb = bow_worst / lsb_time
let delay_bow_lsb = delay_bow_worst / lsb_time
let delay_spread_ns = delay_spread * 1e9
let ramp_bow_lsb = ramp_bow_worst / lsb_time
let held_bow_lsb = held_bow_worst / lsb_volt
let held_slope_pct = 100 * (helds[count - 1] - helds[0]) / (levels[count - 1] - levels[0])
let held_step_mv = helds[0] * 1e3
let residue_gain = gain_worst
let x2_rise_mv = rise_worst * 1e3
let replay_ns = replay_worst * 1e9
let cap_pf = capacitance * 1e12
let pedestal_ns = pedestal * 1e9

* A missing measurement fails every figure. A pulse before its crossing ends
* the ramp at once, and such an error grows in step with the charge time, so
* the end-point line would take it out. It fails the bow figures instead.
if false_trips > 0
  echo "$&false_trips pulses came before their crossing"
  let bow_lsb = 99
  let delay_bow_lsb = 99
  let ramp_bow_lsb = 99
end
if missing > 0
  echo "$&missing measurements did not happen"
  let bow_lsb = 99
  let delay_bow_lsb = 99
  let delay_spread_ns = 999
  let ramp_bow_lsb = 99
  let held_bow_lsb = 99
  let residue_gain = 99
  let x2_rise_mv = 99
end
print bow_lsb delay_bow_lsb delay_spread_ns ramp_bow_lsb held_bow_lsb held_slope_pct held_step_mv
print residue_gain x2_rise_mv false_trips crossed_at_arm replay_ns cap_pf pedestal_ns
.endc
.end
