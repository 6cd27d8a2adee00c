.. ----------------------------------------------------------------------------
.. reference_op_fallback.rst  reference bench read Iref near zero on one sample
.. ----------------------------------------------------------------------------

Reference bench read Iref near zero on one sample
=================================================

Symptom
-------
With the core simulated from its merged extraction, the reference bench at
ss_1v08_0c read a drift of 99.96 % on mismatch sample 1, the Iref at 1.32 V
and 0 C being near zero, while the other seven samples read 0.017 to 0.078 %
(signoff sim of 2026-12-21, extracted core). The same deck with Magic's own
netlist of the same layout read -0.0056 % at that point.

Cause
-----
The deck resets the circuit for each supply, so every operating point starts
from zero. At that point the Newton iteration did not converge within the
default 100 DC iterations, gmin stepping and source stepping failed too, and
ngspice fell back to a transient operating point. That transient ends long
before the 20 pF bias node VBP settles, so it left the mirror nearly off, and
the deck read that state as the DC result. Merging the fingers changed the
iteration path enough to cross the limit on this sample. Sample 4 fell back
as well, at a point whose result happened to be settled.

Fix
---
The reference deck raises the DC iteration limit to 1000 (itl1). All nine
runs at ss_1v08_0c, the nominal die and the eight samples, then converge
without a transient fallback, sample 1 reads 0.042 %, and the other eight
give the same figures as before to ten digits.
