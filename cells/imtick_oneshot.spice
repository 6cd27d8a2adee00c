* ------------------------------------------------------------------------------
* imtick_oneshot.spice  current-starved one-shot, level set
* ------------------------------------------------------------------------------
* No regenerative latch holds any state. The pulse lasts while the timer node
* is above the detector's threshold, and after the set only the starved sink
* moves that node. Any fast path onto the timer during the pulse would let
* the simulator end it a time step early.
.subckt imtick_oneshot TRIG PULSE VBW VDDA VSS

* ------------------------------------------------------------------------ set
* The timer is charged to VDDA while TRIG is high, the trigger is not yet
* served and ready is up.
XN1   set_n     served_n  stack1    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN2   stack1    ready     stack2    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
* The flag's discharge shares this device, so it is wide to keep a slow
* TRIG edge from delaying the set.
XN3   stack2    TRIG      VSS       VSS       sg13_lv_nmos w=1u     l=0.13u ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP1   set_n     TRIG      VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* also the flag capacitor, in inversion once the flag has left VDDA
XP2   set_n     served_n  VDDA      VDDA      sg13_lv_pmos w=0.5u   l=1u    ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP3   set_n     ready     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* fills the timer to 90 % of VDDA within 0.65 ns of TRIG at ss_1v08_0c
XP4   timer     set_n     VDDA      VDDA      sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ---------------------------------------------------------------- served flag
* The flag is clear (served_n high) while TRIG is low. It discharges into the
* set stack below XN1, so only while the set runs, and the set ends when it
* crosses, 1.5 to 2.1 ns after TRIG rose. With TRIG held, the stack then holds
* it low, except during the pulse itself, where it keeps its charge alone for
* at most 100 ns. A held TRIG therefore gives one pulse.
* weak, so that it gives way to the limit while a slow TRIG edge rises
XP5   served_n  TRIG      VDDA      VDDA      sg13_lv_pmos w=0.15u  l=0.5u  ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
* limit, crossing about 1 ns after TRIG rose. Its source rests a threshold
* below VDDA at idle, so its channel stays off there and does not leak.
XN4   served_n  VDDA      stack1    VSS       sg13_lv_nmos w=0.15u  l=4u    ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u

* ---------------------------------------------------------------------- timer
* sink of the bias stack's geometry
XN5   timer     VBW       VSS       VSS       sg13_lv_nmos w=1u     l=2u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
* Timer capacitor. Its width sets the pulse width, about 3.4 ns per 0.1 um
* at every corner. A MIM in its place let the retrigger change reach 1.44 ns
* at ss_1v08_0c, so this one stays a MOS capacitor.
XN6   VSS       timer     VSS       VSS       sg13_lv_nmos w=0.98u  l=1u    ng=1  as=0.3332p  ad=0.3332p  ps=2.64u    pd=2.64u
* VBW is a weak-inversion node of a few megohm. The local capacitor keeps
* the kick of one pulse within 1.6 to 2.8 mV. It is a MIM of the MOS
* capacitor's value at the VBW bias (0.72 pF), placed over the devices.
XC1   VBW       VSS       cap_cmim  w=22u     l=22u

* ------------------------------------------------------------------- detector
* The pulse ends as the timer falls through 0.56 V at ss_1v08_0c and 0.81 V
* at ff_1v32_70c. The strong pMOS holds the threshold near VDDA less its own
* threshold, so the swing from VDDA and the width change little with the
* supply. The nMOS is kept at 2u so that expired has fallen before the set
* ends. A detector still settling after the set kicks the timer by an amount
* that depends on the previous pulse.
XN8   expired   timer     VSS       VSS       sg13_lv_nmos w=0.15u  l=2u    ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XP6   expired   timer     VDDA      VDDA      sg13_lv_pmos w=1.2u   l=0.5u  ng=1  as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u
* PULSE drives the logic's input. Small devices draw little crossover current
* from the slow ramp of expired, and PULSE falls in about 1 ns (20 to 80 %).
XN9   PULSE     expired   VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XP7   PULSE     expired   VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ---------------------------------------------------------------------- ready
* Ready rises at once when the pulse ends and falls through a limit, 5.9 to
* 7.1 ns after TRIG rose, well after the flag has crossed. A TRIG that rises
* during the pulse and is still high at its end gets its own pulse then, so a
* trigger at the end of a pulse is never lost.
XP8   ready     PULSE     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN10  ready     PULSE     limit     VSS       sg13_lv_nmos w=0.15u  l=0.13u ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
* 1.5 times the sink's current. A limit gated from VDDA would need a large
* ready capacitor and recharge its own channel at every pulse. Below XN10
* its drain moves only while ready falls, which keeps its kick on VBW small.
XN11  limit     VBW       VSS       VSS       sg13_lv_nmos w=1.5u   l=2u    ng=1  as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u

* ----------------------------------------------------------------- wire loads
* Estimated at about 0.1 fF per um of metal 1 and 0.1 fF per contact.
* timer, five terminals over about 15 um
CWTIMER   timer     VSS       2f
* served flag and ready, four terminals over about 10 um each
CWSERVED  served_n  VSS       1.5f
CWREADY   ready     VSS       1.5f
* expired and set_n, short nets between neighbouring devices
CWEXPIRED expired   VSS       1f
CWSET     set_n     VSS       1f

.ends imtick_oneshot
