* ------------------------------------------------------------------------------
* imtick_comparator.spice  continuous-time comparator with direction swap
* ------------------------------------------------------------------------------
.subckt imtick_comparator INP INM DIR EN OUT VBN VDDA VSS

* ----------------------------------------------------------------------- bias
* The VBN sinks run about 1.4 times the 125 nA definition at 27 C, because
* their drains sit 0.5 to 1 V above that of the VBN diode. Every current
* below scales with XN1.
XN1   bias      VBN       VSS       VSS       sg13_lv_nmos w=1u     l=2u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP1   bias      bias      VDDA      VDDA      sg13_lv_pmos w=2u     l=2u    ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
* cascode gate 0.2 V below the tail diode
XN2   cascode   VBN       VSS       VSS       sg13_lv_nmos w=1u     l=8u    ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP2   cascode   cascode   VDDA      VDDA      sg13_lv_pmos w=0.5u   l=8u    ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* --------------------------------------------------------------------- preamp
* 36 units of XP1, 5.6 uA at 27 C
XP3   top       bias      VDDA      VDDA      sg13_lv_pmos w=72u    l=2u    ng=8  as=16.38p   ad=13.68p   ps=93.64u   pd=75.04u
XP4   tail      cascode   top       VDDA      sg13_lv_pmos w=72u    l=0.5u  ng=8  as=16.38p   ad=13.68p   ps=93.64u   pd=75.04u
* Input pair in weak inversion, wells on the tail. Each gate sees about
* 75 fF to the tail, so a floating input follows 3.5% of a ramp on the other.
XP5   outp      INP       tail      tail      sg13_lv_pmos w=40u    l=0.5u  ng=8  as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u
XP6   outm      INM       tail      tail      sg13_lv_pmos w=40u    l=0.5u  ng=8  as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u
* The cross-coupled loads are 0.95 of the diodes. The gain of 10 to 12 is
* set by their output conductance, and the load area sets the 31 to 35 ns
* pole that holds the input noise below 100 uV rms.
XN3   outp      outp      VSS       VSS       sg13_lv_nmos w=17u    l=1.6u  ng=3  as=4.08p    ad=4.08p    ps=24.11u   pd=24.11u
XN4   outm      outm      VSS       VSS       sg13_lv_nmos w=17u    l=1.6u  ng=3  as=4.08p    ad=4.08p    ps=24.11u   pd=24.11u
XN5   outp      outm      VSS       VSS       sg13_lv_nmos w=16.15u l=1.6u  ng=3  as=3.876p   ad=3.876p   ps=22.97u   pd=22.97u
XN6   outm      outp      VSS       VSS       sg13_lv_nmos w=16.15u l=1.6u  ng=3  as=3.876p   ad=3.876p   ps=22.97u   pd=22.97u

* ------------------------------------------------------------- direction swap
* The swap sits after the preamp, so a preamp left saturated by the last
* event reads as not crossed once DIR has changed.
XN7   gainp     dir_n     outm      VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN8   gainm     dir_n     outp      VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN9   gainp     DIR       outp      VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN10  gainm     DIR       outm      VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ----------------------------------------------------------------- gain stage
* 4 units of XP1, 0.7 uA at 27 C
XP7   gaintail  bias      VDDA      VDDA      sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
XP8   mirror    gainp     gaintail  gaintail  sg13_lv_pmos w=1u     l=0.3u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP9   decide    gainm     gaintail  gaintail  sg13_lv_pmos w=1u     l=0.3u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XN11  mirror    mirror    VSS       VSS       sg13_lv_nmos w=1u     l=0.5u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XN12  decide    mirror    VSS       VSS       sg13_lv_nmos w=1u     l=0.5u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---------------------------------------------------------------------- latch
XN13  decide    en_n      VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* detector at a quarter of the mirror density, so it trips just below balance
XN14  trip_n    decide    VSS       VSS       sg13_lv_nmos w=0.3u   l=0.5u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP10  trip_n    bias      VDDA      VDDA      sg13_lv_pmos w=0.5u   l=6u    ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP11  trip_n    EN        VDDA      VDDA      sg13_lv_pmos w=0.22u  l=0.13u ng=1  as=0.0748p  ad=0.0748p  ps=1.12u    pd=1.12u
* set by trip_n, cleared while EN is low
XN15  state     trip_n    stack1    VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN16  stack1    state_n   VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP12  state     trip_n    VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP13  state     state_n   VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN17  state_n   EN        stack2    VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN18  stack2    state     VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP14  state_n   EN        VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP15  state_n   state     VDDA      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* regenerative push on decide, held to one bias unit
XP16  decide    state_n   feed      VDDA      sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP17  feed      bias      VDDA      VDDA      sg13_lv_pmos w=2u     l=2u    ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u

* --------------------------------------------------------- output and control
XN19  OUT       state_n   VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP18  OUT       state_n   VDDA      VDDA      sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XN20  en_n      EN        VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP19  en_n      EN        VDDA      VDDA      sg13_lv_pmos w=0.8u   l=0.13u ng=1  as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XN21  dir_n     DIR       VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XP20  dir_n     DIR       VDDA      VDDA      sg13_lv_pmos w=0.8u   l=0.13u ng=1  as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u

.ends imtick_comparator
