.. ----------------------------------------------------------------------------
.. comparator_delay_spread.rst  comparator delay spreads over 50 ns at 3 sigma
.. ----------------------------------------------------------------------------

Comparator delay over 50 ns at 3 sigma
======================================

Symptom
-------
Armed at the pedestal gap at ss_1v08_0c, the second-cut comparator gives a
crossing-to-pulse delay of 50.7 ns mean and 67.5 ns at the mean plus 3 sigma,
the later of the two directions in each sample, against 50 ns
(comparator_mismatch bench, 16 samples, schematic, 2026-12-19). The nominal
delay is 39.6 ns at the gap and 43.1 ns in the comparator bench. No sample
tripped before its crossing.

Cause
-----
The spread is the trip offset seen through the ramp. Near balance the ramp
slows to about 55 mV/us, because the pair's drain overlap is multiplied by
the preamp gain, so 1 mV of offset costs about 18 ns. The trip point spreads
by 0.52 mV rms. Runs with mismatch on one group of devices at a time (8
samples at 0 V and 0.2 V common mode, C2 over C1, at ss_1v08_0c, schematic)
gave the following delay sigma.

.. list-table::
   :header-rows: 1

   * - group
     - delay sigma
   * - input pair
     - 7.2 ns
   * - gain stage
     - 5.0 ns
   * - latch and detector
     - 3.2 ns
   * - everything else (bias, tails, swap, control)
     - 2.4 ns
   * - preamp loads
     - 2.3 ns
   * - buffer stage
     - 2.1 ns

Attempts
--------
Each attempt below was run with the pair-only or the full mismatch on the
scratch decks of the comparator at ss_1v08_0c (schematic).

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - Input pair of 128 um by 0.75 um and of 144 um by 1 um in place of
       96 um by 0.75 um
     - pair sigma 6.9 ns and 6.0 ns, nominal delay 1.5 ns and 3 ns longer,
       so the pair alone still reaches about 56 ns at 3 sigma
   * - 50 fF from each input to the opposite preamp output, which cancels
       the drain overlap
     - pair sigma 7.4 ns to 6.5 ns, nominal delay 2.4 ns longer, no gain
   * - Gain-stage or latch devices at twice the area
     - nominal delay 7 to 8 ns longer; the spread was not measured

Third cut
---------
The third cut (cascode tail in saturation, early wake, separate arm) was
measured with full mismatch on the 16 samples of the comparator_mismatch
bench at ss_1v08_0c on the extracted core (``signoff sim``, 2026-12-21), one
run for each attempt.

.. list-table::
   :header-rows: 1

   * - attempt
     - mean plus 3 sigma
     - trip sigma
   * - A1: tail of 64 units in saturation (9 uA at ss_1v08_0c in place of
       6 uA), preamp loads of 88 um, gain stage of 12 units, detector at
       twice the diode density
     - 74.44 ns
     - 0.551 mV
   * - A2: A1 with preamp loads of 130 um, for more gain ahead of the
       stages after the pair
     - 76.21 ns
     - 0.565 mV
   * - A3: A1 with the gain stage at 20 units and preamp loads of 110 um
       (kept, for the bow; failure note on the short-ramp decision)
     - 62.90 ns
     - 0.452 mV
   * - A4: A3 with the gain stage at 28 units
     - 62.79 ns
     - 0.446 mV

On the schematic the same bench gave 63.53 ns for A1 and 61.38 ns for A2
(0.53 and 0.50 mV of trip sigma). The gain stage at 20 units took the
nominal delay at ss_1v08_0c from 46.9 to 44.1 ns and the trip sigma from 0.55
to 0.45 mV, and at 28 units it gave no more for another 0.6 uA, so A3 was
kept. None reaches 50 ns, because the spread is the trip offset over the
ramp: 0.45 mV at about 19 ns a mV is about 9 ns of sigma, so the mean plus
3 sigma stays some 25 ns above the nominal delay, and the limit needs a trip
sigma near 0.1 mV at today's nominal delay, which takes offset storage or
another pair.

Status
------
Open. The paragraph below describes the second cut. On the extracted core the 16 samples reach 83.8 ns at 3 sigma, against
67.5 ns on the schematic, with the trip sigma at 0.55 mV and no false trip
(``signoff sim`` of the comparator_mismatch bench at ss_1v08_0c, 2026-12-19).
On the schematic the trip point meets its own rows: 0.52 mV rms against 0.9 mV, within
-1.0 mV and +2.1 mV at 3 sigma against the 2.7 mV half of the gap, and
+0.19 mV late at the nominal sample. The 72.45 ns pedestal therefore needs
no extension: at 75.8 mV/us it is 5.5 mV, against 1.0 mV of early trip at 3
sigma and the 35 ns (2.7 mV) that the latch takes to arm. Meeting 50 ns at
3 sigma needs a trip sigma of about 0.3 mV with the same nominal delay.
