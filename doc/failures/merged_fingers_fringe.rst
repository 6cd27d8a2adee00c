.. ----------------------------------------------------------------------------
.. merged_fingers_fringe.rst  merged fingers lost the kit's outer fringe
.. ----------------------------------------------------------------------------

Merged fingers lose the outer fringe capacitance
================================================

Symptom
-------
The first cut of scripts/merge_extracted.py wrote each set of parallel
fingers of Magic's extraction as one device whose w and ng were the sums of
its fingers', with their junction areas and perimeters summed. LVS and the
given-netlist check of sign-off accepted it, but the comparator bench on it
read faster than on Magic's netlist. The following table gives the figures of
``signoff sim signoff/core.toml comparator --corner tt_1v20_27c -j 1`` run on
2026-12-21 on both extracted netlists.

.. list-table::
   :header-rows: 1

   * - netlist
     - delay_ns
     - held_step_mv
     - follow_pct
   * - Magic's extraction
     - 50.996
     - 12.437
     - 8.147
   * - fingers as one device of summed w and ng
     - 48.988
     - 9.540
     - 6.878
   * - fingers as one device with m copies
     - 50.997
     - 12.437
     - 8.147

Cause
-----
The kit's model card for sg13_lv_nmos and sg13_lv_pmos (sg13g2_moslv_parm.lib)
sets the outer fringe capacitance as ``cfrw = 2e-16 / ng`` and
``cfrw = 1e-16 / ng``, and PSP 103 multiplies it by the width of one finger
and by ng. A device of ng fingers thus carries the fringe of one finger, where
the same fingers written as devices of their own carry one each. The eight
fingers of an input transistor (12 um by 0.75 um) lost 8.41 fF on each of
the gate-source and gate-drain sides, 2.7 % of the gate capacitance (an
operating-point and 1 MHz AC run of those fingers alone, at 0.2 V on the gate,
1.0 V on the source and 0.3 V on the drain, tt). The smaller gate capacitance
moved the comparator delay and its coupling into the held capacitor. The same
card scales the gate current prefactor iginvlw with the instance's w, which
moved the gate current of those fingers by 0.33 %.

Fix
---
Each set of parallel fingers is written as one device that keeps the w, l
and ng of a finger and carries their count as m, with as, ad, ps and pd
divided by m. PSP 103 then multiplies every current and charge of one finger
by m, so the card's values are those of the fingers themselves, and sign-off's
LVS reads the width as w times m. Fingers whose ps or pd lies within 0.1 um of
their width are not merged, because the model clips the STI perimeter at zero
finger by finger. The merged netlist now gives the figures of Magic's
extraction in the comparator bench (last row of the table), with the delay of
each of its eight cases within 7 ps of Magic's.

Status
------
Fixed in scripts/merge_extracted.py. Note that the schematic writes the input
pair as one device of w = 96 um and ng = 8, so on the schematic it carries
the fringe of one finger, as the first cut of the merge did.
