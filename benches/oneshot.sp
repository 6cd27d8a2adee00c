imtick one-shot width, retrigger, edge rate, time step, supply and shared bias
* ------------------------------------------------------------------------------
* oneshot.sp  one-shot width, retrigger, robustness, supply and shared VBW
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/imtick_oneshot.spice
.include ../cells/imtick_bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ================================================================== circuit
* Route 0 drives TRIG from a kit buffer, route 1 from the source behind
* 2 kohm, which keeps the source's own edge. Sequence 0 holds TRIG for 1 us
* and then gives a 10 ns TRIG. Sequence 1 gives four pairs 300 ns apart: a
* 10 ns TRIG, then a 30 ns TRIG that rises a gap after the first pulse ends,
* placed with lead (TRIG to the end of its pulse) from sequence 0.
* Sequence 2 gives a 3 ns TRIG at 100 ns when latch is set, as long as
* COMPOUT stays high in a conversion, and raises FIRE a gap after the end of
* that pulse, placed with lead (TRIG to the end of the latch pulse).
.param route=0 edge=1n sequence=0 lead=80n latch=1 gap=0
.param gap0=0 gap1=10n gap2=20n gap3=50n
.param half_edge={edge/2}
.param held_at={sequence<0.5 ? 100n : 100u}
.param pairs_at={sequence>0.5 && sequence<1.5 ? 100n : 100u}
.param latch_at={sequence>1.5 && latch>0.5 ? 100n : 100u}
.param fire_at={sequence>1.5 ? 100n+lead+gap : 100u}
.param second0={pairs_at+lead+gap0} second1={pairs_at+300n+lead+gap1}
.param second2={pairs_at+600n+lead+gap2} second3={pairs_at+900n+lead+gap3}

vdda    vdda      0         {vdd}
vshot   vshot     0         {vdd}
ipin    pin       0         {iref}
rpin    pin       0         1g
xbias   pin vbp vcp vbn vcg vbw vdda 0 imtick_bias

* TRIG sources in series. The idle one has its corners beyond the run, so
* that it adds no breakpoints to the coarse run.
vheld   trig_drive held_drive pwl(0 0
+       {held_at-half_edge} 0 {held_at+half_edge} {vdd} {held_at+1u-half_edge} {vdd} {held_at+1u+half_edge} 0
+       {held_at+1.2u-half_edge} 0 {held_at+1.2u+half_edge} {vdd} {held_at+1.21u-half_edge} {vdd} {held_at+1.21u+half_edge} 0)
vpairs  held_drive latch_drive pwl(0 0
+       {pairs_at-half_edge} 0 {pairs_at+half_edge} {vdd} {pairs_at+10n-half_edge} {vdd} {pairs_at+10n+half_edge} 0
+       {second0-half_edge} 0 {second0+half_edge} {vdd} {second0+30n-half_edge} {vdd} {second0+30n+half_edge} 0
+       {pairs_at+300n-half_edge} 0 {pairs_at+300n+half_edge} {vdd} {pairs_at+310n-half_edge} {vdd} {pairs_at+310n+half_edge} 0
+       {second1-half_edge} 0 {second1+half_edge} {vdd} {second1+30n-half_edge} {vdd} {second1+30n+half_edge} 0
+       {pairs_at+600n-half_edge} 0 {pairs_at+600n+half_edge} {vdd} {pairs_at+610n-half_edge} {vdd} {pairs_at+610n+half_edge} 0
+       {second2-half_edge} 0 {second2+half_edge} {vdd} {second2+30n-half_edge} {vdd} {second2+30n+half_edge} 0
+       {pairs_at+900n-half_edge} 0 {pairs_at+900n+half_edge} {vdd} {pairs_at+910n-half_edge} {vdd} {pairs_at+910n+half_edge} 0
+       {second3-half_edge} 0 {second3+half_edge} {vdd} {second3+30n-half_edge} {vdd} {second3+30n+half_edge} 0)
vlatch  latch_drive 0       pwl(0 0
+       {latch_at-half_edge} 0 {latch_at+half_edge} {vdd} {latch_at+3n-half_edge} {vdd} {latch_at+3n+half_edge} 0)

* TRIG routes
xbtrig  trig_buffer trig_drive vdda 0 sg13g2_buf_1
rbuffer trig_buffer trig    {route>0.5 ? 1g : 1}
rsource trig_drive trig     {route>0.5 ? 2k : 1g}
cwtrig  trig      0         3f

* one-shot and the logic's input
xshot   trig pulse vbw vshot 0 imtick_oneshot
cwpulse pulse     0         3f
* logic's input load, the A pin of sg13g2_buf_1 in the kit's typical
* Liberty (the buffer that the flow places on each input port)
cinput  pulse     0         2.3f

* pedestal one-shot, FIRE from a kit inverter fed with its complement
* (200 ps edges, as the top level's bridge), held for 500 ns as in a frame
vfire   fire_drive 0        pwl(0 {vdd} {fire_at-100p} {vdd} {fire_at+100p} 0
+       {fire_at+500n-100p} 0 {fire_at+500n+100p} {vdd})
xifire  fire fire_drive vdda 0 sg13g2_inv_1
cwfire  fire      0         3f
xped    fire pedestal vbw_shared vdda 0 imtick_oneshot
cwped   pedestal  0         3f
cinped  pedestal  0         2.3f

* Sequence 2 puts both one-shots and the top level's VBW wire on one net.
* Otherwise the pedestal one-shot and the wire hang on an ideal copy of VBW,
* so that the figures of the other sequences are those of one cell alone.
ecopy   vbw_copy  0         vbw 0 1
rshare  vbw       vbw_shared {sequence>1.5 ? 1 : 1g}
rcopy   vbw_copy  vbw_shared {sequence>1.5 ? 1g : 1}
cwvbw   vbw_shared 0        12f

* ================================================================== runs
* Setup 0 is the reference, with a 0.2 ns largest step. Setup 1 repeats it
* with the 20 ns largest step of the whole-converter run, and setups 2 and
* 3 drive TRIG with 0.1 ns and 5 ns edges. Each setup must give exactly ten
* pulses. The supply is that of both copies over a 37 us conversion with 17
* latch pulses (10 ns TRIG) and 9 pedestals (TRIG held for 500 ns).
* At the default chgtol the kit's PSP build stalled this deck at ss_1v08_0c
* (time step too small at VBW, 0.45 us), so the deck tightens it.
.option chgtol=1e-15
.control
compose routes values 0    0   1    1
compose edges  values 1n   1n  0.1n 5n
compose steps  values 0.2n 20n 0.2n 0.2n
let widths      = vector(4)
let briefs      = vector(4)
let delays      = vector(4)
let recoveries  = vector(4)
let held        = vector(4)
let seconds     = vector(16)
let shifts      = vector(4)
let charge      = 0
let latch_charge = 0
let idle        = 0
let count_errors = 0
let missing     = 0
let half        = 0
let lead        = 0
let step        = 0
let setup       = 0
let value       = 0
compose pedestal_gaps values 0 10n 20n 50n 100n 200n 500n 1u
let pedestal_widths = vector(9)
let pedestal_faults = 0
let case        = 0
let gap_value   = 0
let stop        = 0

repeat 4
  let const.value = const.routes[const.setup]
  alterparam route = $&const.value
  let const.value = const.edges[const.setup]
  alterparam edge = $&const.value
  let const.step = const.steps[const.setup]

  * ------------------------------------------------ TRIG held, then brief
  alterparam sequence = 0
  reset
  tran $&const.step 1.5u 0 $&const.step
  let const.half = v(vdda)[0] / 2
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  let fall2 = -1
  let edge1 = -1
  let edge2 = -1
  meas tran rise1 when v(pulse)=$&const.half rise=1
  meas tran fall1 when v(pulse)=$&const.half fall=1
  meas tran rise2 when v(pulse)=$&const.half rise=2
  meas tran fall2 when v(pulse)=$&const.half fall=2
  meas tran edge1 when v(trig)=$&const.half rise=1
  meas tran edge2 when v(trig)=$&const.half rise=2
  meas tran idle_supply avg i(vshot) from=20n to=90n
  meas tran high_supply avg i(vshot) from=0.6u to=1u
  meas tran held_supply integ i(vshot) from=90n to=1.25u
  meas tran latch_supply integ i(vshot) from=1.25u to=1.5u
  let found = (rise1 gt 0) + (fall1 gt 0) + (rise2 gt 0) + (fall2 gt 0) + (edge1 gt 0) + (edge2 gt 0)
  let const.missing = const.missing + 6 - found

  * pulse count, and pulses while TRIG is held
  let above = v(pulse) gt const.half
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let starts = above[1,$&last] gt above[0,$&before]
  let pulses = mean(starts) * length(starts)
  let moment = time[1,$&last]
  let early = starts * (moment lt 1.25u)
  let held_count = mean(early) * length(early)
  let const.count_errors = const.count_errors + abs(pulses - 2)

  let index = const.setup
  let const.widths[$&index] = fall1 - rise1
  let const.briefs[$&index] = fall2 - rise2
  let const.delays[$&index] = max(rise1 - edge1, rise2 - edge2)
  let const.held[$&index] = held_count
  let const.lead = fall2 - edge2
  let width_print = const.widths[const.setup] * 1e9
  let brief_print = const.briefs[const.setup] * 1e9
  let delay_print = const.delays[const.setup] * 1e9
  echo "setup $&index: width $&width_print ns, brief $&brief_print ns, delay $&delay_print ns, $&held_count pulse(s) for the held TRIG"

  * Charges are taken above the idle current. The pedestal keeps 500 ns of
  * the extra current drawn while TRIG is high, as FIRE does.
  if const.setup = 0
    let const.idle = -idle_supply
    let const.charge = -(held_supply - idle_supply * 1.16u) + (high_supply - idle_supply) * 0.5u
    let const.latch_charge = -(latch_supply - idle_supply * 0.25u)
  end

  * ------------------------------------------------ second TRIG after a pulse
  alterparam sequence = 1
  alterparam lead = $&const.lead
  reset
  tran $&const.step 1.3u 0 $&const.step
  let above = v(pulse) gt const.half
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let starts = above[1,$&last] gt above[0,$&before]
  let pulses = mean(starts) * length(starts)
  let const.count_errors = const.count_errors + abs(pulses - 8)
  let worst = 0
  let pair = 0
  repeat 4
    let first = 2 * pair + 1
    let second = 2 * pair + 2
    let fall_first = -1
    let edge_second = -1
    let rise_second = -1
    let fall_second = -1
    meas tran fall_first when v(pulse)=$&const.half fall=$&first
    meas tran edge_second when v(trig)=$&const.half rise=$&second
    meas tran rise_second when v(pulse)=$&const.half rise=$&second
    meas tran fall_second when v(pulse)=$&const.half fall=$&second
    let found = (fall_first gt 0) + (edge_second gt 0) + (rise_second gt 0) + (fall_second gt 0)
    let const.missing = const.missing + 4 - found
    let gap_ns = (edge_second - fall_first) * 1e9
    let change_ns = (fall_second - rise_second - const.briefs[const.setup]) * 1e9
    let index = const.setup
    echo "setup $&index: second TRIG $&gap_ns ns after the pulse, width change $&change_ns ns"
    let worst = max(worst, abs(change_ns))
    let index = 4 * const.setup + pair
    let const.seconds[$&index] = fall_second - rise_second
    let pair = pair + 1
  end
  let index = const.setup
  let const.recoveries[$&index] = worst
  let const.setup = const.setup + 1
end

* ------------------------------------------------ shift from the reference
let setup = 1
repeat 3
  let largest = abs(const.widths[setup] - const.widths[0])
  let largest = max(largest, abs(const.briefs[setup] - const.briefs[0]))
  let largest = max(largest, abs(const.delays[setup] - const.delays[0]))
  let pair = 0
  repeat 4
    let here = 4 * setup + pair
    let largest = max(largest, abs(const.seconds[here] - const.seconds[pair]))
    let pair = pair + 1
  end
  let index = setup
  let const.shifts[$&index] = largest
  let setup = setup + 1
end

* ------------------------------------------------ pedestal after a latch pulse
* Route 0 with 1 ns edges at the reference step. The first run gives the
* latch pulse alone and places FIRE after it, the second the pedestal with
* no latch pulse before it, and each gap then its own pedestal.
alterparam route = 0
alterparam edge = 1n
alterparam sequence = 2
alterparam latch = 1
alterparam gap = 10u
reset
tran 0.2n 0.3u 0 0.2n
let const.half = v(vdda)[0] / 2
let latch_source = -1
let latch_fall = -1
meas tran latch_source when v(trig_drive)=$&const.half rise=1
meas tran latch_fall when v(pulse)=$&const.half fall=1
let const.pedestal_faults = (latch_source lt 0) + (latch_fall lt 0)
let const.lead = latch_fall - latch_source

repeat 9
  if const.case = 0
    let const.gap_value = 0
    alterparam latch = 0
  else
    let index = const.case - 1
    let const.gap_value = const.pedestal_gaps[$&index]
    alterparam latch = 1
  end
  alterparam gap = $&const.gap_value
  alterparam lead = $&const.lead
  let const.stop = 100n + const.lead + const.gap_value + 250n
  reset
  tran 0.2n $&const.stop 0 0.2n
  let const.half = v(vdda)[0] / 2
  let latch_fall = -1
  let fire_rise = -1
  let rise = -1
  let fall = -1
  if const.case > 0
    meas tran latch_fall when v(pulse)=$&const.half fall=1
  end
  meas tran fire_rise when v(fire)=$&const.half rise=1
  meas tran rise when v(pedestal)=$&const.half rise=1
  meas tran fall when v(pedestal)=$&const.half fall=1

  * exactly one pedestal, and one latch pulse except in the first case
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let above = v(pedestal) gt const.half
  let starts = above[1,$&last] gt above[0,$&before]
  let pedestals = floor(mean(starts) * length(starts) + 0.5)
  let above = v(pulse) gt const.half
  let starts = above[1,$&last] gt above[0,$&before]
  let latches = floor(mean(starts) * length(starts) + 0.5)
  let latch_expected = const.case gt 0
  let found = (fire_rise gt 0) + (rise gt 0) + (fall gt 0) + (latch_fall gt 0) * latch_expected
  let wrong = 3 + latch_expected - found + abs(pedestals - 1) + abs(latches - latch_expected)
  let const.pedestal_faults = const.pedestal_faults + wrong

  let index = const.case
  let const.pedestal_widths[$&index] = fall - rise
  let width_print = (fall - rise) * 1e9
  if const.case = 0
    echo "pedestal alone: width $&width_print ns"
  else
    let gap_ns = (fire_rise - latch_fall) * 1e9
    let change_ns = (fall - rise - const.pedestal_widths[0]) * 1e9
    echo "pedestal $&gap_ns ns after a latch pulse: width $&width_print ns, change $&change_ns ns"
  end
  let const.case = const.case + 1
end

* ------------------------------------------------ figures
setplot const
let width_ns = widths[0] * 1e9
let brief_width_ns = briefs[0] * 1e9
let latency_ns = max(max(delays[0], delays[1]), max(delays[2], delays[3])) * 1e9
let recovery_ns = max(max(recoveries[0], recoveries[1]), max(recoveries[2], recoveries[3]))
let held_pulses = max(max(held[0], held[1]), max(held[2], held[3]))
let coarse_shift_ns = shifts[1] * 1e9
let fast_edge_shift_ns = shifts[2] * 1e9
let slow_edge_shift_ns = shifts[3] * 1e9
let pedestal_charge_fc = charge * 1e15
let latch_charge_fc = latch_charge * 1e15
let idle_na = idle * 1e9
let supply_ua = (2 * idle + (9 * charge + 17 * latch_charge) / 37e-6) * 1e6
let pedestal_width_ns = pedestal_widths[0] * 1e9
let pedestal_change_ns = vecmax(abs(pedestal_widths[1,8] - pedestal_widths[0])) * 1e9
if pedestal_faults > 0
  echo "pedestal after a latch pulse: $&pedestal_faults missing or extra edge(s)"
  let pedestal_change_ns = 999
end
print width_ns brief_width_ns latency_ns recovery_ns held_pulses count_errors missing
print coarse_shift_ns fast_edge_shift_ns slow_edge_shift_ns pedestal_charge_fc latch_charge_fc idle_na supply_ua
print pedestal_width_ns pedestal_change_ns
.endc
.end
