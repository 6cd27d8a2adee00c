* ------------------------------------------------------------------------------
* imtick_oneshot.spice  current-starved one-shot, edge triggered
* ------------------------------------------------------------------------------
.subckt imtick_oneshot TRIG PULSE VBW VDDA VSS

* ---------------------------------------------------------------- edge window
* TRIG is taken only until its slow inverted copy catches up, so a long
* TRIG fires once.
XN1   delay1    TRIG      VSS       VSS       sg13_lv_nmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP1   delay1    TRIG      VDDA      VDDA      sg13_lv_pmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN2   delay2    delay1    VSS       VSS       sg13_lv_nmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP2   delay2    delay1    VDDA      VDDA      sg13_lv_pmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN3   late_n    delay2    VSS       VSS       sg13_lv_nmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP3   late_n    delay2    VDDA      VDDA      sg13_lv_pmos w=0.3u   l=1.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ------------------------------------------------------------------- set gate
* no set while the timer is still in reset
XN4   set_n     TRIG      stack1    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN5   stack1    late_n    stack2    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN6   stack2    ready     VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP4   set_n     TRIG      VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP5   set_n     late_n    VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP6   set_n     ready     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ---------------------------------------------------------------------- latch
XN7   state     set_n     stack3    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN8   stack3    state_n   VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP7   state     set_n     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP8   state     state_n   VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN9   state_n   ready     stack4    VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN10  stack4    state     VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP9   state_n   ready     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP10  state_n   state     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* --------------------------------------------------------------------- output
XN11  drive     state     VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP11  drive     state     VDDA      VDDA      sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN12  PULSE     drive     VSS       VSS       sg13_lv_nmos w=0.6u   l=0.13u ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XP12  PULSE     drive     VDDA      VDDA      sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---------------------------------------------------------------------- timer
* The sink conducts only during the pulse. Its drain is clamped to VSS
* between pulses, so every pulse starts from the same charge.
XN13  steer     VBW       VSS       VSS       sg13_lv_nmos w=1u     l=2u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XN14  timer     PULSE     steer     VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN15  steer     drive     VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* VBW is a weak-inversion node of a few megohm. The local capacitor keeps
* the kick of one pulse below 1 mV, and the pulse end undoes it to 0.05 mV.
XN16  VSS       VBW       VSS       VSS       sg13_lv_nmos w=10u    l=10u   ng=2  as=3.4p     ad=1.9p     ps=21.36u   pd=10.76u
* The timer is held at VDDA between pulses and recovers within 0.5 ns.
XP13  timer     PULSE     VDDA      VDDA      sg13_lv_pmos w=1u     l=0.13u ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
* timer capacitor, 19 fF in inversion
XN17  VSS       timer     VSS       VSS       sg13_lv_nmos w=1.25u  l=1u    ng=1  as=0.425p   ad=0.425p   ps=3.18u    pd=3.18u

* ------------------------------------------------------------------ threshold
* The pulse ends as the timer crosses about VDDA/2, which tracks the sink
* current over supply. Long detector devices keep its crossover current
* small while the timer ramps through. The slow rise of ready keeps the next
* set off until the timer is back at VDDA.
XN18  expired   timer     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.5u  ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XP14  expired   timer     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

XN20  ready     expired   VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP15  ready     expired   VDDA      VDDA      sg13_lv_pmos w=0.22u  l=0.5u  ng=1  as=0.0748p  ad=0.0748p  ps=1.12u    pd=1.12u

.ends imtick_oneshot
