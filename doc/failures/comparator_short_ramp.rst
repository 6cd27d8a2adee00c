.. ----------------------------------------------------------------------------
.. comparator_short_ramp.rst  early decisions on ramps that cross soon after the arm
.. ----------------------------------------------------------------------------

Early decision on a short ramp
==============================

Symptom
-------
With the early wake and the separate arm, the comparator bow bench read
0.638 LSB and then 0.577 LSB at ss_1v08_0c against 0.5 LSB, while tt_1v20_27c
and ff_1v32_70c were met (0.41 and 0.46 LSB, then 0.30 and 0.32 LSB, extracted
core, 2026-12-21). The whole bow came from the lowest held level, whose
crossing-to-pulse delay was 44.2 ns against 46.6 ns at every other level, in
both directions and in VT and X2 alike.

Cause
-----
The delay is short whenever the crossing comes within about 80 ns of the
ramp's start, and it does not depend on the common mode or on the wake.
Scratch runs of the comparator bench on the extracted core at ss_1v08_0c
showed it as follows.

.. list-table::
   :header-rows: 1

   * - case
     - delay
   * - ramp from 0 V over a held 5 mV, and from 40 mV over a held 45 mV
     - 45.1 ns and 45.1 ns
   * - the same with 10 mV or more to cross
     - 47.3 to 47.4 ns
   * - the 5 mV case with the wake 372 ns before the arm instead of 72 ns
     - 45.3 ns
   * - the bow bench's lowest level with the resets released 230 ns earlier
     - 45.0 ns, unchanged
   * - the 5 mV case with the ARM wiring's coupling to the gain stage removed
     - 45.0 ns, unchanged

A ramp that has just started has not yet built up the lag of the amplifier
chain, which the slowest pole sets. That pole is the gain stage's, whose
diode loads with their cross-coupled pair give about 30 ns at ss_1v08_0c, and
its lag still lacks about tau exp(-80 ns / tau), 2.3 ns, when a crossing
comes 80 ns into the ramp. The pedestal of the sequence puts the lowest real
crossing just there.

Fix
---
The gain stage runs at 20 units in place of 12, which moves its pole out,
and the preamp loads are 110 um in place of 88 um, whose higher gain keeps
the wider noise bandwidth from raising the noise. The scratch runs of the candidates
(extracted netlist edited in place, ss_1v08_0c for the delay and the
nominal noise at ff_1v32_70c) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - gain stage, loads
     - 5 mV against 20 mV
     - noise
   * - 12 units, 88 um (before)
     - 2.33 ns early
     - 88.4 uV rms
   * - 16 units, 88 um
     - 0.95 ns
     - 90.7 uV rms
   * - cross-coupled pair at 0.5 of the diodes
     - 0.49 ns
     - 98.3 uV rms
   * - 16 units, 100 um
     - 1.39 ns
     - 84.9 uV rms
   * - 20 units, 88 um
     - 0.48 ns
     - 92.7 uV rms
   * - 20 units, 110 um (kept)
     - 0.98 ns
     - 82.8 uV rms
   * - 20 units, 120 um
     - 1.26 ns
     - 79.7 uV rms

The kept sizes add about 1.1 uA while the comparator is awake at
tt_1v20_27c.
