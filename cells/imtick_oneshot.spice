* ------------------------------------------------------------------------------
* imtick_oneshot.spice  current-starved one-shot, level set
* ------------------------------------------------------------------------------
* No regenerative latch holds the pulse. The pulse lasts while the timer node
* is above the detector's threshold, and after the set only the starved sink
* moves that node. Any fast path onto the timer during the pulse would let
* the simulator end it a time step early.
.subckt imtick_oneshot TRIG PULSE VBW VDDA VSS

* ------------------------------------------------------------------------ set
* The timer is charged to VDDA while TRIG is high, the trigger is not yet
* served and ready is up.
XN1   set_n     TRIG      stack1    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN2   stack1    served_n  stack2    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN3   stack2    ready     VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP1   set_n     TRIG      VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP2   set_n     served_n  VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP3   set_n     ready     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* fills the timer within 0.5 ns at ss_1v08_0c
XP4   timer     set_n     VDDA      VDDA      sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ---------------------------------------------------------------- served flag
* The flag charges through a current limit while the set is on, and the set
* ends when it crosses, 1.6 to 2.5 ns after it began. Its keeper then takes
* it to VDDA through the same limit, and it holds until TRIG falls, so a held
* TRIG gives one pulse.
XN4   trig_n    TRIG      VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP5   trig_n    TRIG      VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP6   limit1    VSS       VDDA      VDDA      sg13_lv_pmos w=0.15u  l=1u    ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XP7   served    set_n     limit1    VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP8   served    served_n  limit1    VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN5   served    trig_n    VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* flag capacitor, in inversion while the flag is clear, so that the TRIG
* edge kicks it by less than 0.1 V
XP9   VDDA      served    VDDA      VDDA      sg13_lv_pmos w=1u     l=1u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XN6   served_n  served    VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP10  served_n  served    VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ---------------------------------------------------------------------- timer
XN7   timer     VBW       VSS       VSS       sg13_lv_nmos w=1u     l=2u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
* Timer capacitor. Its width sets the pulse width, about 4.9 ns per 0.1 um
* at tt_1v20_27c and 5.6 ns per 0.1 um at ff_1v32_70c.
XN8   VSS       timer     VSS       VSS       sg13_lv_nmos w=1.05u  l=1u    ng=1  as=0.357p   ad=0.357p   ps=2.78u    pd=2.78u
* VBW is a weak-inversion node of a few megohm. The local capacitor keeps
* the kick of one pulse near 1 mV.
XN9   VSS       VBW       VSS       VSS       sg13_lv_nmos w=10u    l=10u   ng=2  as=3.4p     ad=1.9p     ps=21.36u   pd=10.76u

* ------------------------------------------------------------------- detector
* The pulse ends as the timer falls through about VDDA/2. Long devices keep
* the crossover current small while the timer ramps through.
XN10  expired   timer     VSS       VSS       sg13_lv_nmos w=0.15u  l=1u    ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XP11  expired   timer     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=1u    ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN11  running   expired   VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP12  running   expired   VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ---------------------------------------------------------------------- ready
* Ready rises at once when the timer runs out and falls through a current
* limit, 5.5 to 7.5 ns after the set began. The flag must cross first, so
* the limits keep a ratio of about 3. A TRIG that rises during the pulse
* waits for its end, so a trigger at the end of a pulse is never lost.
XP13  ready     running   VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN12  ready     running   limit2    VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN13  limit2    VDDA      VSS       VSS       sg13_lv_nmos w=0.15u  l=8u    ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XN14  VSS       ready     VSS       VSS       sg13_lv_nmos w=2u     l=1u    ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* --------------------------------------------------------------------- output
XN15  drive     running   VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP14  drive     running   VDDA      VDDA      sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN16  PULSE     drive     VSS       VSS       sg13_lv_nmos w=0.6u   l=0.13u ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XP15  PULSE     drive     VDDA      VDDA      sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

.ends imtick_oneshot
