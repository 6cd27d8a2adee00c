.. ----------------------------------------------------------------------------
.. capacitor_wiring.rst  C1 and C2 wiring loads differ in the drawn pair
.. ----------------------------------------------------------------------------

Capacitor wiring loads C1 and C2 unequally
==========================================

Symptom
-------
The first extraction of the drawn capacitor pair (Magic, capacitance only,
signoff extract of 2026-12-19) put 52.5 fF of wiring capacitance from C1 to
VSS and the substrate, 25.4 fF from C2, and 9.2 fF between C1 and C2. The
difference alone is a 1.8 % error in the ratio of C1 to C2.

Cause
-----
The array order A B B A / B A A B cannot be wired on one layer without a
crossing, so the two corner units of C1 are reached around the active units,
with three to four times the wire length of C2. Those TopMetal1 wires ran
over the Metal5 sheet that joins the bottom plates to VSS.

Fix
---
The Metal5 sheet is cut away 0.8 um beyond every C1 and C2 wire. The
extracted loads are given in the following table (Magic, capacitance only,
2026-12-19).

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
   * - core without the comparator, buses to the steering included
     - 61.8 fF
     - 43.0 fF
     - 10.5 fF

Status
------
Open. The remaining 1.2 % ratio error is a gain, which the trim at 27 C
removes. The 10.5 fF between C1 and C2 makes a floating capacitor follow the
ramping one by 0.7 %, which adds to the follow through the comparator's
input pair (design review entry 19). Wiring C2's diagonal links on
TopMetal2 would let both nets take equal, shorter paths.
