.. ----------------------------------------------------------------------------
.. capacitor_wiring.rst  C1 and C2 wiring loads differ in the drawn pair
.. ----------------------------------------------------------------------------

Capacitor wiring couples C1 and C2
==================================

Symptom
-------
The first extraction of the drawn capacitor pair (Magic, capacitance only,
signoff extract of 2026-12-19) put 52.5 fF of wiring capacitance from C1 to
VSS and the substrate, 25.4 fF from C2, and 9.2 fF between C1 and C2. The
difference of the loads is a 1.8 % error in the ratio of C1 to C2. In the
steering bench on the extracted steering network and capacitor pair
(tt_1v20_27c, no mismatch, with the bench's device probes left out), the
held C1 gained 2.11 fC while C2 ramped, against 0.0012 fC on the schematic.

Cause
-----
The array order A B B A / B A A B cannot be wired on one layer without a
crossing, so the two corner units of C1 were reached around the active
units, with three to four times the wire length of C2 and past two units of
C2. Those TopMetal1 wires ran over the Metal5 sheet that joins the bottom
plates to VSS, and the top plates of C1 and C2 faced each other across bare
5 um gaps. A floating capacitor then follows the ramping one through the
coupling. In the steering network the reset drains of C1 and C2 ran side by
side on Metal2, 0.7 um apart over 15 um, and two rails of C2 crossed under
the C1 trunk.

Fix
---
Every link between units of one capacitor runs under the Metal5 sheet, which
shields it from the top plates above. A corner unit drops through a via stack
in a gap that faces only dummies, runs on Metal1 and Metal3, and comes up
through a via stack under the TopMetal1 joint of its pair. C2 is wired as C1
turned half a turn about the centre of the array, so both carry the same
wiring, and where a link of one capacitor crosses a link of the other a VSS
plate on Metal2 lies between them. Every gap between a plate of C1 and a
plate of C2 holds an unbroken TopMetal1 shield tied to VSS. The sheet is cut
away only under the pair joints and the two exits.

In the steering network the dump branch sits between the C1 and C2 branches
of each pair, and a VSS rail lies between the two reset drains. The floorplan
forces one crossing between C1 and C2 at the pairs and one at the trunks, and
each has a VSS plate between the two wires. The core's supply rails lie more
than 8 um below the C1 bus, beyond the side halo of the extraction. C2 enters
the input pair 5.3 um further along than C1, which makes up the 0.5 fF that
the steering wiring adds to C1. Both buses end in stubs of the same length
(27.4 um) that drop onto the input pair, with no other wire within 8 um.

The input pair of the comparator is drawn as two rows, A B B A over B A A B,
and the upper row with its wiring is the lower row turned half a turn about
the centre of the pair, with the two halves exchanged. INM (C1) thus carries
the wiring of INP (C2), and the two stubs land at points that are each
other's image. The gate tracks of INP and INM in each channel have a VDDA
track between them.

The extracted wiring capacitances are given in the following table (Magic,
capacitance only, signoff extract of 2026-12-19 on the blocks, on the core
without the comparator and on the whole core). A load counts every net except
the other capacitor.

.. list-table::
   :header-rows: 1

   * - layout
     - C1 load
     - C2 load
     - C1 to C2
   * - capacitor pair, full Metal5 sheet
     - 52.5 fF
     - 25.4 fF
     - 9.2 fF
   * - capacitor pair, sheet cut under the wires
     - 37.1 fF
     - 19.5 fF
     - 9.2 fF
   * - capacitor pair, C1 links on TopMetal2 and shields
     - 30.5 fF
     - 29.8 fF
     - 2.5 fF
   * - steering network, first cut
     - 6.2 fF
     - 5.8 fF
     - 1.3 fF
   * - core, first cut
     - 56.0 fF
     - 53.7 fF
     - 3.8 fF
   * - capacitor pair, links under the sheet
     - 44.3 fF
     - 44.3 fF
     - 0.039 fF
   * - steering network, shielded
     - 8.9 fF
     - 8.4 fF
     - 0.042 fF
   * - core, links under the sheet and shielded steering
     - 71.4 fF
     - 71.3 fF
     - 0.081 fF
   * - core with the drawn comparator
     - 94.83 fF
     - 94.84 fF
     - 0.519 fF

Status
------
Fixed in the drawn core. With the comparator drawn, the loads of C1 and C2
agree within 0.01 fF (0.01 %). Each gains about 24 fF from the input pair and
its stub, of which 2.95 fF goes to the preamp output on its own side and
2.5 fF to the tail. The 0.519 fF left between C1 and C2 makes a floating
capacitor follow the ramping one by about 0.035 %, against 0.25 % in the
first cut. Without the comparator the coupling was 0.081 fF, so the rest
comes from the input pair and its stubs. The links under the sheet add about
14 fF to each capacitor, 1 % of its 1.5 pF. Both capacitors carry it, so the
ratio of C1 to C2 holds and the trim takes up the gain.

The steering bench on the extracted steering network and pair (no mismatch,
with the bench's device probes left out) gives the held C1 a gain of
0.0068 fC at tt_1v20_27c, 0.0053 fC at ss_1v08_0c and 0.018 fC at
ff_1v32_70c, against 0.79 fC with the first cut and 0.0018 fC on the
schematic (tt_1v20_27c). The reset leakage row allows 0.1 fC.

The core covers 27855 um2 with the comparator drawn, against 20920 um2
without it (signoff run of signoff/core.toml, drc and lvs only, 2026-12-19).
