.. ----------------------------------------------------------------------------
.. model_inl_ff.rst  model INL over its limit at ff_1v32_70c
.. ----------------------------------------------------------------------------

Model INL over its limit at ff_1v32_70c
=======================================

Symptom
-------
The model bench read an INL of 2.27 LSB at ff_1v32_70c against the 2 LSB
limit of the inl row, and 0.83 LSB at tt_1v20_27c and 1.06 LSB at ss_1v08_0c
(signoff sim of the model bench and make ramp, model fitted on the extracted
core, 2026-12-20). Against the transistor sweep records the model read up to
3 LSB low at ff_1v32_70c (330 nA), 2 LSB at ss_1v08_0c and 1 LSB at
tt_1v20_27c (Model against the transistor sweeps, same day). The transistor
sweep itself stays within -0.10 and +1.44 LSB at ff_1v32_70c, so the INL was
the model's and not the circuit's.

The held-input step that the fit gave at ff_1v32_70c fell by 0.4 mV from the
20 mV to the 100 mV level. The fit took that step on a fast ramp at every
level above 20 mV, and one run at ff_1v32_70c gave -0.49 mV at 300 mV on the
fast ramp against -0.75 mV on the corner's own slow ramp.

Cause
-----
Two causes were found. The first is the leakage that the fit did not
separate, and it does not set the INL. The second is the held step of X2(k),
and it does.

DC sweeps added to the fit's static deck (extracted core, ff_1v32_70c) give
the currents into a capacitor with every branch off. With the comparator
asleep, each capacitor takes 303 pA at 0 V and 61 pA at 50 mV, and loses
9 pA at 0.1 V rising to 87 pA at 0.4 V. With the comparator awake, its input
pair adds about 137 pA into the lower input and 105 pA into the higher one,
30 mV above. The split follows the difference between the inputs (127 and
115 pA at 10 mV, 172 and 59 pA at 200 mV), while the sum stays near 240 pA.
The same sweeps give about 30 and 20 pA awake at tt_1v20_27c and 9 and 5 pA
at ss_1v08_0c. The old fit had three faults here:

* its Iref table held the 303 pA that the capacitor itself takes at 0 V, which
  is 0.24 % of Iref,
* its Iref slope was read from a hold that carried both branch currents
  (375 nA at 250 nA of Iin), so it was a mean of the two slopes,
* its leakage was the held input's awake current (54 pA into the capacitor),
  which the model applied to every capacitor without a branch, asleep or not,
  and no current acted on the ramping input.

With the fitted leakage taken out over the same time, the held step at 300 mV
reads -0.59 mV on the corner's own ramp and -0.46 mV on the fast ramp (two
fits at ff_1v32_70c, extracted core). The rest, 0.13 mV, agrees with the
dependence of the split on the difference between the inputs, which the
sweeps put at about 0.12 mV for that ramp. The suspected input current on the
ramping input is therefore real. With it in the model and the steps taken on
the corner's own ramp, however, the model ramp still read 2.26 LSB, with a
DNL of -1.0 at codes 197, 453, 709 and 965 (model, Verilator, fit on the
extracted core outside sign-off).

With every other parameter at its ideal value, the bow table alone gave
1.99 LSB of that INL, and every other group of parameters at most 0.10 LSB
(same model runs). The step falls from -0.05 mV at 20 mV to -0.45 mV at
100 mV, which is the range of the held input in VT(k) and X2(k), and the
model applied it at both crossings of an iteration. The held input of X2(k),
however, is the capacitor that ramped in VT(k), and its side of the input
pair was awake a latch pulse earlier. Rearm cases in the fit's ramp run,
which follow a VT(k) crossing into an X2(k) crossing, read a step of only
-0.005 to -0.020 mV at held levels of 17 to 112 mV (fit at ff_1v32_70c,
extracted core). The transistor codes point the same way. The transistor
codes of the sweep at ff_1v32_70c (Input sweep at ff_1v32_70c) allow the
error at 330 nA to lie at most 0.56 LSB below the one at 360 nA. The model's
mean error over one LSB read 1.37 LSB lower there with eleven bow levels and
no rearm table, and reads 0.75 LSB lower with the rearm table (model,
Verilator, fits at ff_1v32_70c on the extracted core).

Fix
---
The model and its fit were changed as follows.

* Every capacitor out of reset loses leak + leak_slope V, fitted on both
  capacitors from 0.1 to 0.4 V with the comparator asleep.
* While the comparator is armed, the held input loses held_leak and the
  ramping input ramp_leak more, each the awake current less the asleep one
  with the inputs 30 mV apart.
* The Iref table, the Iref slope and the Iin slope are taken with the
  capacitor's own leakage subtracted, each branch from its own current.
* The held step is taken on the corner's own ramp at every level, less the
  drift that the fitted leakage gives over the same time.
* A held input that ramped in the last comparison and has not been reset
  since takes its step from the rearm table, fitted from four rearm cases.

The following table gives the model bench after the fix (signoff sim of the
model bench, fit on the extracted core, model, one run at each corner).

============ ======== ============ ============ ============
corner       inl_lsb  dnl_min_lsb  trim code    fit CPU (s)
============ ======== ============ ============ ============
tt_1v20_27c  0.74     -0.06        16           145
ss_1v08_0c   0.80     -0.06        16           166
ff_1v32_70c  1.67     -0.56        16           149
============ ======== ============ ============ ============

The dnl row, a stretch row, now misses its -0.5 LSB at ff_1v32_70c. The fit
takes about 150 s of CPU against about 90 s before, mostly for the slow ramps
and the rearm cases. Eleven bow levels in place of eight (35, 65 and 80 mV
added) gave 2.56 LSB at ff_1v32_70c in one fit and were not kept, because the
80 mV step fell out of line with its neighbours.

The model still reads 1 to 2 LSB below the transistor codes at most inputs,
and the worst difference is now -2 LSB at every corner, against -1, -2 and
-3 LSB before (Model against the transistor sweeps, make model-sweep of this
change). The missing term has not been found. The following was seen at
ff_1v32_70c.

* The level of C1 at the end of SIN in a transistor frame (extracted core)
  agrees with the model's within 0.1 mV at 250 and 330 nA. At 2 nA the
  transistor level is 0.18 mV higher, which the leakage of a capacitor near
  0 V, above the fitted line, accounts for.
* In one transistor conversion at 330 nA (extracted core, code 677 as in the
  sweep record) the SREF event comes 10.8 ns after the model's (code 675).
  The latch pulse follows the crossing by 55.7 ns there, against 50.2 ns in
  the paced cases of the fit and 44.5 ns in its cases without pacing, so the
  8 ns largest step of the transistor runs moves the decision by several
  nanoseconds either way, about 1.5 LSB in SREF. At tt_1v20_27c, though,
  conversions at 125, 250 and 400 nA gave the codes of the CI setting at a
  largest step of 2 ns, with chgtol 1e-15, and with both at reltol 1e-6
  (scratch runs of 2026-12-20, extracted core), so there the step moves no
  code and the model's difference is the model's. This was not run at
  ff_1v32_70c.
* A ramp capacitor released from reset as the comparator wakes, as in SREF,
  reads a step 0.39 mV higher than one released 150 ns before, of which the
  model's reset level gives 0.33 mV (fit's ramp run at ff_1v32_70c). A wake
  after 3 us asleep changed the step at 200 mV by less than 0.001 mV.
* Placing the Iref and Iin arrival charges at the start of each ramp
  (-0.21 and -0.09 fC, from the steering run) moved no code of the sweep by
  more than 1 LSB, left the worst difference at -2 LSB and gave an INL of
  1.70 LSB and a DNL of -0.88 LSB (model, Verilator), so it was not kept.
