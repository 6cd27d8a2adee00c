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
coupling.

Fix
---
The Metal5 sheet is cut away 0.8 um beyond every C1 and C2 wire, each corner
unit of C1 is linked to its diagonal neighbour on TopMetal2 down the column
gap beside it, and the free gaps between plates of C1 and C2 hold TopMetal1
shields tied to VSS. The extracted loads are given in the following table
(Magic, capacitance only, 2026-12-19).

.. list-table::
   :header-rows: 1

   * - layout
     - C1 to the supplies
     - C2 to the supplies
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
   * - core without the comparator, buses to the steering included
     - 56.0 fF
     - 53.7 fF
     - 3.8 fF

Status
------
Open. The loads of C1 and C2 now agree within 2.5 fF. The remaining 3.8 fF
between them makes a floating capacitor follow the ramping one by about
0.25 %, which adds to the follow through the comparator's input pair
(design review entry 19). The steering bench on the extracted steering
network and pair reads it as 0.79 fC gained by the held C1 (tt_1v20_27c),
against the 0.1 fC of the reset leakage row. Shields beside the C2 links
and a VSS rail between the C1 and C2 drains of each steering pair are the
next steps.
