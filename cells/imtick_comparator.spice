* ------------------------------------------------------------------------------
* imtick_comparator.spice  continuous-time comparator with direction swap
* ------------------------------------------------------------------------------
.subckt imtick_comparator INP INM DIR EN ARM OUT VBN VDDA VSS

* ----------------------------------------------------------------------- bias
* The VBN sink sets one unit, about 0.16 uA at 27 C. The pMOS mirrors below
* are units of 0.5u x 0.5u at the density of the diode.
XN1   bias       VBN        VSS        VSS        sg13_lv_nmos w=1u      l=2u     ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP1   bias       bias       VDDA       VDDA       sg13_lv_pmos w=0.5u    l=0.5u   ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
* cascode gate 0.2 V below the bias diode
XN2   cascode    VBN        VSS        VSS        sg13_lv_nmos w=1u      l=8u     ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP2   cascode    cascode    VDDA       VDDA       sg13_lv_pmos w=0.5u    l=16u    ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
* The mirror outputs switch off while asleep, and each wake pulls charge from
* the bias gates as they go from triode to saturation, which the gate
* capacitors turn into a few millivolts that recover over microseconds. The
* dummies, with source and drain on EN and on the sleep line, take the
* opposite charge with about a quarter of the switched gate area, because
* their overlap sees the whole wake swing. XP37 at 12u held the bias line
* within 0.3 mV of its settled value from 90 ns after a wake at ss_1v08_0c
* (extracted core), where 8u left a 1.7 mV dip for a microsecond.
XP3   VDDA       bias       VDDA       VDDA       sg13_lv_pmos w=20u     l=10u    ng=4  as=5.3p     ad=3.8p     ps=32.12u   pd=21.52u
XP4   VDDA       cascode    VDDA       VDDA       sg13_lv_pmos w=8u      l=10u    ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
XP37  EN         bias       EN         VDDA       sg13_lv_pmos w=12u     l=0.5u   ng=2  as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u
XP38  sleep      cascode    sleep      VDDA       sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u

* -------------------------------------------------------------- sleep and arm
* The preamp sleeps while EN is low, with its tail and outputs on VSS, so
* each input holds a charge set by its own voltage whenever a capacitor
* leaves reset. The slow inverter wakes the tail a few nanoseconds after EN
* rises, once the reset switches that open at the same edge are open.
XN3   sleep      EN         VSS        VSS        sg13_lv_nmos w=0.3u    l=1u     ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP5   sleep      EN         VDDA       VDDA       sg13_lv_pmos w=0.3u    l=1u     ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN5   wake       sleep      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP7   wake       sleep      VDDA       VDDA       sg13_lv_pmos w=0.6u    l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
* latch arm from the logic
XN4   arm_n      ARM        VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP6   arm_n      ARM        VDDA       VDDA       sg13_lv_pmos w=0.6u    l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

* --------------------------------------------------------------------- preamp
* 64 units. The cascode in weak inversion and the cascode line 0.2 V below
* the bias diode share the 0.25 V that the tail keeps below VDDA at 0.395 V
* common mode at ss_1v08_0c. The cascode's short gate keeps the charge that
* its switched gate puts on the cascode line small.
XP12  top        bias       VDDA       VDDA       sg13_lv_pmos w=32u     l=0.5u   ng=4  as=8.48p    ad=6.08p    ps=50.12u   pd=33.52u
XP13  tail       tail_gate  top        VDDA       sg13_lv_pmos w=16u     l=0.25u  ng=2  as=5.44p    ad=3.04p    ps=33.36u   pd=16.76u
* The sleep switch sits on the cascode gate, out of the current path. The
* gate follows the cascode line while awake and is pulled to VDDA asleep,
* and the clamp holds the tail on VSS. The pull-up is weak, because it
* overlaps the pass device for an inverter delay at each wake.
XP39  tail_gate  sleep      cascode    VDDA       sg13_lv_pmos w=1u      l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XP14  tail_gate  wake       VDDA       VDDA       sg13_lv_pmos w=0.3u    l=1u     ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN12  tail       sleep      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
* Input pair in weak inversion with its wells on VDDA, so that the gate
* charge far from balance follows the gate's own voltage and not the tail.
XP15  outp       INP        tail       VDDA       sg13_lv_pmos w=96u     l=0.75u  ng=8  as=21.84p   ad=18.24p   ps=123.64u  pd=99.04u
XP16  outm       INM        tail       VDDA       sg13_lv_pmos w=96u     l=0.75u  ng=8  as=21.84p   ad=18.24p   ps=123.64u  pd=99.04u
* Poly loads match far better than nMOS loads. The 0.27 V across them leaves
* the pair about 0.19 V at 5 mV common mode at ff_1v32_70c.
XR1   outp      VSS       VSS       rppd w=0.5u l=110u
XR2   outm      VSS       VSS       rppd w=0.5u l=110u

* ------------------------------------------------------------- direction swap
* The swap sits after the preamp, so a preamp left saturated by the last
* event reads as not crossed once DIR has changed.
XN13  gainp      dir_n      outm       VSS        sg13_lv_nmos w=0.5u    l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN14  gainm      dir_n      outp       VSS        sg13_lv_nmos w=0.5u    l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN15  gainp      DIR        outp       VSS        sg13_lv_nmos w=0.5u    l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN16  gainm      DIR        outm       VSS        sg13_lv_nmos w=0.5u    l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XN17  dir_n      DIR        VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP17  dir_n      DIR        VDDA       VDDA       sg13_lv_pmos w=0.6u    l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

* ----------------------------------------------------------------- gain stage
* 20 units. Its diode loads in weak inversion set the pole that limits the
* noise bandwidth. The pole moves out at low temperature, where the delay
* binds, and in at 70 C, where the noise does. At 12 units the pole's lag
* built up over the first 80 ns of a ramp, so a crossing that soon after
* the arm came 2.3 ns early at ss_1v08_0c (extracted core), 0.6 LSB of bow.
* 20 units and the longer preamp loads took that to 1.0 ns and the noise at
* ff_1v32_70c from 88.4 to 82.8 uV rms.
XP18  gain_top   bias       VDDA       VDDA       sg13_lv_pmos w=10u     l=0.5u   ng=2  as=3.4p     ad=1.9p     ps=21.36u   pd=10.76u
XP19  gain_tail  sleep      gain_top   VDDA       sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XP20  midm       gainp      gain_tail  gain_tail  sg13_lv_pmos w=12u     l=1u     ng=2  as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u
XP21  midp       gainm      gain_tail  gain_tail  sg13_lv_pmos w=12u     l=1u     ng=2  as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u
XN18  midm       midm       VSS        VSS        sg13_lv_nmos w=8u      l=2u     ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
XN19  midp       midp       VSS        VSS        sg13_lv_nmos w=8u      l=2u     ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
* cross-coupled at 0.6 of the diodes, for a gain of about 2
XN20  midm       midp       VSS        VSS        sg13_lv_nmos w=4.8u    l=2u     ng=2  as=1.632p   ad=0.912p   ps=10.96u   pd=5.56u
XN21  midp       midm       VSS        VSS        sg13_lv_nmos w=4.8u    l=2u     ng=2  as=1.632p   ad=0.912p   ps=10.96u   pd=5.56u
* Cleared asleep. The cross-coupled pair otherwise keeps the last decision
* through an event pulse and wakes the stage in the old direction.
XN9   midm       sleep      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN10  midp       sleep      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* --------------------------------------------------------------- buffer stage
* 10 units, fast, on high-resistance poly loads whose small area adds little
* capacitance
XP22  fast_top   bias       VDDA       VDDA       sg13_lv_pmos w=5u      l=0.5u   ng=2  as=1.7p     ad=0.95p    ps=11.36u   pd=5.76u
XP23  fast_tail  sleep      fast_top   VDDA       sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XP24  fastp      midm       fast_tail  fast_tail  sg13_lv_pmos w=8u      l=0.5u   ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
XP25  fastm      midp       fast_tail  fast_tail  sg13_lv_pmos w=8u      l=0.5u   ng=2  as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u
XR3   fastp     VSS       VSS       rhigh w=0.5u l=55u
XR4   fastm     VSS       VSS       rhigh w=0.5u l=55u
* Gate capacitors of about 29 fF on VDDA set the output pole near 40 MHz.
* Without them the latch input took the buffer's noise to a few hundred
* megahertz, and a mismatch sample at ff_1v32_70c read 114 uV rms. They cost
* about 7 ns of delay at ss_1v08_0c.
XP40  VDDA       fastp      VDDA       VDDA       sg13_lv_pmos w=2u      l=1.2u   ng=2  as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u
XP41  VDDA       fastm      VDDA       VDDA       sg13_lv_pmos w=2u      l=1.2u   ng=2  as=0.68p    ad=0.38p    ps=5.36u    pd=2.76u

* ---------------------------------------------------------------------- latch
* 5 units. The cross-coupled loads at 1.33 of the diodes give the latch a
* few millivolts of hysteresis, which the stages ahead divide by their gain.
XP26  latch_top  bias       VDDA       VDDA       sg13_lv_pmos w=2.5u    l=0.5u   ng=2  as=0.85p    ad=0.475p   ps=6.36u    pd=3.26u
XP27  latch_tail sleep      latch_top  VDDA       sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XP28  latchm     fastp      latch_tail latch_tail sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XP29  latchp     fastm      latch_tail latch_tail sg13_lv_pmos w=1u      l=0.13u  ng=2  as=0.34p    ad=0.19p    ps=3.36u    pd=1.76u
XN22  latchm     latchm     VSS        VSS        sg13_lv_nmos w=0.3u    l=0.5u   ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN23  latchp     latchp     VSS        VSS        sg13_lv_nmos w=0.3u    l=0.5u   ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN24  latchm     latchp     VSS        VSS        sg13_lv_nmos w=0.4u    l=0.5u   ng=1  as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XN25  latchp     latchm     VSS        VSS        sg13_lv_nmos w=0.4u    l=0.5u   ng=1  as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
* Held not crossed until armed, and for about 35 ns at ss_1v08_0c after a
* wake, because ARM rises together with EN at the end of an event pulse and
* the latch must not take the waking stages' transient.
XN26  latchp     arm_n      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN7   latchp     late       VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XR5   sleep     late      VSS       rhigh w=0.5u l=64u
XN8   VSS        late       VSS        VSS        sg13_lv_nmos w=4u      l=4u     ng=1  as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u
* detector at twice the diode density, against the unit that holds trip_n
XN27  trip_n     latchp     VSS        VSS        sg13_lv_nmos w=0.6u    l=0.5u   ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
* Two units hold trip_n high while the latch is low, asleep too, so a latch
* armed at a wake never sees a stale trip. With one unit and the wider
* detector, one X2 of the bow bench at ss_1v08_0c fired at its start; one
* unit into trip_n's capacitance needs about 50 ns, close to the latch
* pulse (an estimate, not a measured recovery).
XP30  trip_n     bias       VDDA       VDDA       sg13_lv_pmos w=1u      l=0.5u   ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* ---------------------------------------------------------------------- state
* set by trip_n, cleared while the latch is not armed
XN28  state      trip_n     stack1     VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN29  stack1     state_n    VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP32  state      trip_n     VDDA       VDDA       sg13_lv_pmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP33  state      state_n    VDDA       VDDA       sg13_lv_pmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN30  state_n    ARM        stack2     VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN31  stack2     state      VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP34  state_n    ARM        VDDA       VDDA       sg13_lv_pmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP35  state_n    state      VDDA       VDDA       sg13_lv_pmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XN32  OUT        state_n    VSS        VSS        sg13_lv_nmos w=0.3u    l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XP36  OUT        state_n    VDDA       VDDA       sg13_lv_pmos w=0.6u    l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

.ends imtick_comparator
