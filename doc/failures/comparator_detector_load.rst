.. ----------------------------------------------------------------------------
.. comparator_detector_load.rst  drawn comparator tripped at arming
.. ----------------------------------------------------------------------------

Drawn comparator tripped at arming
==================================

Symptom
-------
The first floor plan of the drawn comparator placed every stage in rows of
one kind of device, with the risers of all nets in a field west of the rows.
On the extracted core the comparator bench at ss_1v08_0c fired about 76 ns
after EN in cases 1 to 6, before any crossing, so it counted six false trips
and a delay of 83.1 ns (signoff sim of signoff/core.toml, 2026-12-19). A
second floor plan put the gain, buffer and latch rows on either side of the
channel that carries the preamp outputs. It removed the false trips of cases
1 to 6, but gave 66.8 to 69.5 ns, and both rearm cases fired before their
crossing.

Cause
-----
The detector node trip_n is pulled up by XP30, one bias unit, and pulled down
by XN27 (0.3 um by 0.5 um). While asleep it sits low, which the state latch
reads as a trip. After each wake trip_n must rise past the threshold of XN28
and XP32 before the latch arms, about 35 ns after EN at ss_1v08_0c, and on
every trip XN27 must pull it back down. Both times scale with its
capacitance. The first floor plan gave trip_n 17.5 fF of wiring and the
second 11.0 fF. The latch nodes, with five units of current and 0.13 um
devices, carried 10.6 fF to 12.7 fF.

The extracted wiring totals were added to the schematic as capacitors to VSS,
one group at a time, and case 1 of the comparator bench was run at
ss_1v08_0c (case 1 alone, schematic with the estimated wire loads taken out,
2026-12-19). The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - capacitors added
     - delay of case 1
   * - none
     - 37.47 ns
   * - trip_n 3 fF
     - 40.92 ns
   * - trip_n 5 fF
     - 42.85 ns
   * - trip_n 7 fF
     - 44.66 ns
   * - trip_n 11 fF
     - fires 88 ns before the crossing
   * - latchp and latchm 4 fF each
     - 40.34 ns
   * - latchp 10.6 fF and latchm 10.9 fF
     - 44.73 ns
   * - state and state_n 12 fF each
     - 38.90 ns
   * - preamp outputs, gain inputs, gain outputs, buffer outputs and latch, as extracted from the second floor plan
     - 51.41 ns
   * - the same without the latch nodes
     - 43.16 ns

Each femtofarad on trip_n costs about 1 ns, each on a latch node about
0.35 ns, and each on a preamp output about 0.03 ns. The loads that the cell
carried before it was drawn held no wire on trip_n and 2 fF on each latch
node.

Fix
---
The latch, its detector and the state latch are one row of small devices
over the buffer pair, with the latch_tail well, the latch nMOS, the detector
and the state pMOS side by side, so XN27, XN28, XP30 and XP32 lie within
6 um. The latch mirror moved to the pMOS row below, which keeps the row
0.6 um high. The latch tracks are balanced, each with a quiet net or an empty
track beside it. Risers of the signal nets keep at least 2.4 um from those of
the switching nets (arm, arm_n, state, EN, DIR and the wake chain), because
the arm riser beside the midp riser put 3.4 fF on midp alone.

The wiring of trip_n is now 2.29 fF, of latchm 3.90 fF and of latchp 6.94 fF
(Magic, capacitance only, signoff extract of 2026-12-19).

Status
------
Fixed in the drawn core. The comparator bench on the extracted core gives no
false trip and a delay of 53.46 ns at ss_1v08_0c, 50.79 ns at tt_1v20_27c and
51.11 ns at ff_1v32_70c (signoff sim of signoff/core.toml, 2026-12-19).

The race between the detector's pull-up and the arming delay is a property of
the circuit, which was not changed here. The schematic begins to trip at
arming between 7 fF and 11 fF on trip_n, so the drawn node has about 5 fF in
hand at ss_1v08_0c. A stronger detector pull-up, or an arming delay that
tracks it, would widen that margin.
