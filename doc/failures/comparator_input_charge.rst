.. ----------------------------------------------------------------------------
.. comparator_input_charge.rst  comparator inputs drew charge from each other
.. ----------------------------------------------------------------------------

Comparator inputs drew a charge set by the other input
======================================================

Symptom
-------
Design review entry 19: with the first-cut comparator the codes bowed by
+3.30 to +4.18 LSB between the end points, and in X2 the held capacitor rose
by 2.3 to 4.6 mV, a residue gain of about 2.018.

Cause
-----
The input pair had its wells on its tail, and the tail follows the lower
input, so the charge on each gate depended on the other input. A ramp is
timed by the charge it takes from the moment its capacitor leaves reset to
the crossing. At the crossing the pair is balanced and both gates hold the
same charge, so only the state at the release matters, and in the first cut
that state depended on how far from balance the ramp started.

Fix
---
The preamp sleeps while EN is low, with its tail and outputs on VSS, and its
wells are on VDDA. Every capacitor leaves reset while EN is low, so each
input then holds a charge set by its own voltage, and the charge it takes
on waking is the same function of the crossing level for both inputs. The
latch arms about 35 ns after EN at ss_1v08_0c, once the amplifiers have
settled from the wake, and the wake itself must not kick the bias (see the
note on the wake kick).

The comparator_bow bench gives the following figures (schematic,
2026-12-19). The held change is C1 at the crossing less C1 before EN, with
C2 ramping from 0 V over C1 held at eight levels from 5 mV to 0.395 V; the
step is its value at 5 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - end-point bow
     - held change slope
     - held step
     - X2 residue gain
   * - tt_1v20_27c
     - 0.59 LSB
     - 1.54 %
     - 17.8 mV
     - 1.9990 to 2.0000
   * - ss_1v08_0c
     - 0.76 LSB
     - 1.35 %
     - 16.1 mV
     - 1.9979 to 1.9998
   * - ff_1v32_70c
     - 0.81 LSB
     - 1.62 %
     - 18.1 mV
     - 2.0012 to 2.0016

The step is common to both capacitors and raises them by up to 19 mV while
the comparator is awake.

Attempts
--------
An input buffer, a source follower on each input, was estimated by hand and
not built: each follower puts the noise of its channel and of its current
source straight on the input, and for 90 uV rms at ff_1v32_70c within the
delay budget the followers and preamp would need about three times the
current of the preamp alone. Wells on VDDA with the preamp always awake
(scratch block run at tt_1v20_27c with an ideal tail source) still left a
bow of 3.2 LSB, from the inversion charge of the held device and the step of
the tail near balance.

On the extracted core the bench gave 1.23 LSB at tt_1v20_27c, 0.94 LSB at
ss_1v08_0c and 1.53 LSB at ff_1v32_70c (``signoff sim`` of the
comparator_bow bench, 2026-12-19, the first with the IREFO shield of the note
on the steering gate coupling). The drawn pair carries 2.9 fF of wiring from
each gate to its own drain and 2.4 fF to the tail, which the schematic did
not have.

Status
------
Open against the 0.5 LSB target. The bow that remains comes from the body
effect of the pair: its tail voltage at balance is not linear in the common
mode, and it reaches each gate through 41 fF of source overlap. A 64 um by
1 um pair gave 0.57 LSB at ss_1v08_0c and about 10 % more noise (scratch
block run, schematic).
