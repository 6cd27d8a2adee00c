.. ----------------------------------------------------------------------------
.. reset_leakage.rst  capacitor reset switches leak at ff_1v32_70c
.. ----------------------------------------------------------------------------

Reset switches leak at ff_1v32_70c
==================================

Symptom
-------
The first cut had a single 0.15 um / 0.13 um nMOS reset on each capacitor.
The steering bench showed that C1 and C2 lost 0.85 fC and 0.72 fC over a
5 us hold at ff_1v32_70c (schematic). The error budget allows 0.1 fC over
the longest hold, which needs an off current of about 20 pA.

The second cut, a stack of two nMOS whose middle node was lifted to VDDA,
met the row only because the row read the favourable hold (design review,
Review of the drawn core and the model, entry 21). The row took C1 held near
0.3 V, while the same run printed 0.34 fC at ff_1v32_70c for a capacitor
released near 0 V, where Y sits during TV for up to 1.1 us.

Cause
-----
An off nMOS with its gate at VSS leaks its full subthreshold current as soon
as one side sits near 0 V and the other more than a few thermal voltages
above it. In this kit that current is 120 pA to 160 pA for a 0.15 um /
0.13 um device at ff_1v32_70c with 0.1 V to 0.3 V across it, and a longer
device leaks more, because a longer sg13_lv_nmos has a lower threshold
(reverse short-channel effect). The first cut's options were the following
(off current at ff_1v32_70c, steering bench).

.. list-table::
   :header-rows: 1

   * - reset device
     - off current
   * - L = 1 um
     - 3.0 nA
   * - L = 8 um
     - 1.2 nA
   * - 0.15 um / 0.13 um (first cut)
     - 173 pA
   * - two in series, same on-resistance
     - 146 pA
   * - three in series, same on-resistance
     - 138 pA

The second cut's lift to VDDA gave the upper device a negative VGS at every
level above about 0.15 V, but near 0 V it put the whole supply across that
device. A lift to a fixed level of a few hundred millivolts fails in the
same way, because the upper device then passes about 120 pA or more into a
capacitor at 0 V, 0.13 fC or more over 1.1 us.

The bench's near-zero figure was also taken over 0.25 us and scaled to
1.1 us. That holds only while the middle node settles within a few
nanoseconds, as it did with the lift to VDDA.

Fix
---
The middle node of each stack now follows the capacitor. A 0.2 um / 0.13 um
nMOS from VDDA, its gate on the capacitor and its source on the middle node,
replaces the lift. The lower device sinks the follower's current, so the
middle node sits a little below the capacitor at every held level, and the
upper device has a negative VGS with only about 0.1 V across it. Near 0 V the
follower is almost off, the middle node stays within 10 mV of the
capacitor, and the wide lower device takes most of what the follower
supplies. The upper device is 0.25 um and the lower one 2.5 um, both at
0.13 um, which keeps the discharge of the second cut and carries less
channel charge than its 0.3 um upper device. The reset is still three
devices, and the extracted core has the same 143 transistors.

The off current of one reset, from a DC sweep of the reset alone with its
capacitor node forced (schematic, scratch runs of 2026-12-21), is given in
the following table. A positive current flows into the capacitor.

.. list-table::
   :header-rows: 1

   * - capacitor
     - second cut, ff_1v32_70c
     - this cut, ff_1v32_70c
     - this cut, tt_1v20_27c
   * - 0 V
     - +299 pA
     - +21.4 pA
     - +0.44 pA
   * - 0.05 V
     - +73 pA
     - -21.8 pA
     - -0.39 pA
   * - 0.1 V
     - +17.9 pA
     - -15.6 pA
     - -0.20 pA
   * - 0.2 V
     - +1.1 pA
     - -1.8 pA
     - +0.07 pA
   * - 0.3 V to 0.4 V
     - under 0.1 pA
     - +0.3 pA to +0.4 pA
     - under 0.1 pA

Between 0.05 V and 0.15 V the reset now draws up to 22 pA from the
capacitor at ff_1v32_70c, where the second cut passed up to 73 pA into it.
The supply current of one reset at ff_1v32_70c is 0.19 nA with the capacitor
at 0 V and 1.2 nA at 0.4 V, against 1.2 nA to 1.5 nA for the lift to VDDA.
In a scratch run of one stack alone at ss_1v08_0c, driven by sg13g2_buf_1,
0.135 mV of 0.4 V is left on 1.65 pF after 60 ns, against 0.139 mV for the
second cut. With 1.92 pF, the capacitance that the steering bench measures
at ss_1v08_0c on the extracted core, both leave 0.48 mV.

The steering bench now simulates the near-zero hold in full. Its transient
waits 1.1 us after the second reset before C1 ramps, the Iref ramps and the
armed hold that follow are moved by 0.9 us, and leak_zero_fc is the change
of C2 from 3.05 us to 4.15 us. The row's figure leak_fc is the larger
magnitude of leak_c1_fc and leak_zero_fc.

The following table gives the steering bench on the extracted core
(signoff sim signoff/imtick.toml steering --corner CORNER -j 1, 2026-12-21).
The second cut is shown with the present bench. With the bench before this
change, the second cut gave a row of 0.055 fC, 0.051 fC and 0.023 fC at
the three corners, and a scaled near-zero figure of 0.0065 fC, 0.0002 fC
and 0.338 fC.

.. list-table::
   :header-rows: 1

   * - corner
     - reset
     - C1 held 5 us
     - C2 near 0 V, 1.1 us
     - row
     - release charge on C1 and C2
   * - tt_1v20_27c
     - second cut
     - +0.055 fC
     - +0.0064 fC
     - 0.055 fC
     - -0.395 fC, -0.458 fC
   * - tt_1v20_27c
     - this cut
     - +0.063 fC
     - +0.0016 fC
     - 0.063 fC
     - -0.372 fC, -0.360 fC
   * - ss_1v08_0c
     - second cut
     - +0.051 fC
     - +0.0001 fC
     - 0.051 fC
     - -0.258 fC, -0.309 fC
   * - ss_1v08_0c
     - this cut
     - +0.060 fC
     - +0.0054 fC
     - 0.060 fC
     - -0.300 fC, -0.288 fC
   * - ff_1v32_70c
     - second cut
     - +0.023 fC
     - +0.337 fC
     - 0.337 fC
     - -0.507 fC, -0.579 fC
   * - ff_1v32_70c
     - this cut
     - +0.024 fC
     - +0.026 fC
     - 0.026 fC
     - -0.457 fC, -0.445 fC

At tt_1v20_27c and ss_1v08_0c the held figure comes mostly from outside the
reset, since the second cut, whose reset passes under 0.01 pA there, gave
0.055 fC and 0.051 fC. It grew by 0.008 fC and 0.009 fC with this cut. The
middle node is still settling 2.6 us after the ramp (at tt_1v20_27c it
rises by 16 mV over the 2.5 us of the hold), and it has 0.13 fF of wiring to
C1 besides the follower's gate. A tighter tolerance (reltol 1e-6 in place of
1e-4) moved the held figure at tt_1v20_27c by 0.6 %. The release charge
differs by 0.012 fC between the two capacitors, against 0.05 fC to 0.07 fC
before (RST1 couples into C2, Fix). At ss_1v08_0c it is 0.042 fC larger on
C1 than in the second cut and 0.021 fC smaller on C2, and at the other
corners it is smaller on both.

A first cut of this reset kept the second cut's 0.3 um upper and 1 um lower
devices. On the extracted core it gave a row of 0.064 fC, 0.060 fC and
0.046 fC, with 40 pA into a capacitor at 0 V at ff_1v32_70c, and a release
charge of -0.342 fC at ss_1v08_0c, 0.03 fC to 0.08 fC more than the second
cut. The narrower upper device and the wider lower one halved the near-zero
current and took 0.04 fC to 0.07 fC off the release charge.
