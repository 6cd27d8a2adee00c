.. ----------------------------------------------------------------------------
.. comparator_control_iterations.rst  the comparator's control as a lever
.. ----------------------------------------------------------------------------

The comparator's control as a lever on the Newton work
======================================================

Symptom
-------
The comparator's falling asleep after an EVENT rise and its waking at the
end of the pulse hold about 14.5 % of a conversion's accepted points, and
its sleep and arm control was to keep only the devices that it needs. Three
changes were tried on copies of the extracted netlist, one conversion each
at tt_1v20_27c, 250 nA, trim code 16, against 10.50 million
instance-iterations for the circuit with the inverter crossings (scratch
runs of 2026-12-22). A sleep pull-up made fast gave no fewer points (10.53
million). The shorted fingers of the gate capacitors XP3, XP4, XP40 and XP41
merged into one device each took the instances from 203 to 197 but read
10.61 million, because the Newton path moved by 4 %. The wake inverter
removed gave 10.59 million and a dip of 1.1 mV on the cascode line. Every
one kept code 511.

Cause
-----
The points of those windows come from the stages settling and from the
capacitor's reset, not from the control's own edges. The state latch is
needed, because the latch trips softly (trip_n falls over about 3 ns) and
the state latch makes the clean OUT edge. Any change moves a single
conversion's iterations by about 4 %, more than the 1 to 3 % of instances
that the changes take.

Fix
---
The comparator and the drawn core are unchanged. Merging the shorted
capacitor fingers in scripts/merge_extracted.py would take six instances
with no change of circuit or layout; it was left for want of a whole run
that shows its effect apart from the spread.
