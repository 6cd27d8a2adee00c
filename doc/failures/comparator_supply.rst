.. ----------------------------------------------------------------------------
.. comparator_supply.rst  the comparator takes twice its current budget
.. ----------------------------------------------------------------------------

Comparator over its current budget
==================================

Symptom
-------
The first-cut comparator draws 6.6 uA from VDDA at tt_1v20_27c (schematic,
comparator block run of the first cut), against 3.5 uA in the power budget
of the architecture (section 4, Budgets).

Cause
-----
The preamp's 40 um by 0.5 um pMOS pair, with its wells on the tail, is sized
for the noise row (74 to 98 uV rms against 100 uV) and for the threshold at
ss_1v08_0c, and its tail and the latch stage were given margin for the
60 ns delay row (37 to 52 ns). A pair small enough to save current raised the
noise to 167 to 234 uV (see the note on the held input following the ramp).

Status
------
Open. The power row is judged at full scale by the power bench; the current
split between the preamp and the latch has not been tuned yet.

The second cut replaced this comparator. Its own current, with the attempts
on it, is in the failure note on the second-cut comparator's current.
