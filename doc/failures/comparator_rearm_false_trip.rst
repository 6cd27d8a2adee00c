.. ----------------------------------------------------------------------------
.. comparator_rearm_false_trip.rst  third-cut rearm cases trip early
.. ----------------------------------------------------------------------------

Third-cut comparator trips early after a rearm
==============================================

Symptom
-------
On the extracted core with the third-cut comparator, both rearm cases of the
comparator bench (cases 7 and 8, which drop EN and ARM, swap DIR and wake
and rearm at 260 ns with the inputs reversed) give a pulse before the
crossing, so the bench counts two false trips at every corner. Cases 1 to 6
give their delays as expected (46.4 to 49.7 ns at ss_1v08_0c). The following
table gives the figures of ``signoff run signoff/core.toml -j 2`` of
2026-12-21 on the merged extracted netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - case 7 delay (ns)
     - case 8 delay (ns)
     - false_trips
   * - tt_1v20_27c
     - -1215.2
     - -351.2
     - 2
   * - ss_1v08_0c
     - -1338.3
     - -401.7
     - 2
   * - ff_1v32_70c
     - -1092.0
     - -300.4
     - 2

``signoff sim signoff/imtick.toml comparator --corner ss_1v08_0c -j 1`` on
the same extracted core gave the same two cases (-1338.3 ns and -401.7 ns).

Cause
-----
Not established. An earlier placement of the comparator's Metal3 risers,
with switched nets beside the gain and latch nodes, gave the same delays
within 0.5 ns at all three corners, so coupling between the risers is not
the likely cause. The drawn hold only adds capacitance on late and series
head resistance to XR5, both of which lengthen the hold after a wake. The
schematic has not been run on these cases alongside.

Fix
---
None yet. The rearm cases must first be run on the schematic at
ss_1v08_0c to tell the circuit from the layout.

Status
------
Open. Sign-off of the core binds only the worst delay, which the negative
delays of cases 7 and 8 do not reach, so it passes with the false trips.
