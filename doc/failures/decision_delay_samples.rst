.. ----------------------------------------------------------------------------
.. decision_delay_samples.rst  mismatch samples against the bench's delay
.. ----------------------------------------------------------------------------

Mismatch samples fail a bound from the comparator bench
=======================================================

Symptom
-------
The decision-delay check of design review entry 47 fails a conversion whose
decision comes more than 5 ns before the comparator bench's delay at its
corner. Held to that bound, five of the eight mismatch samples at
tt_1v20_27c failed at the present 4 ns step, although none of their
decisions came early. Their delays at 250 nA (scratch runs of 2026-12-22,
extracted core, each sample at its production trim code of the CI run of
0e1475c) are given in the following table, against the bench's shortest
delay of 49.00 ns and a bound of 44.00 ns.

======== ========== ================== ==================
sample   trim code  DIR low (ns)       DIR high (ns)
======== ========== ================== ==================
1        16         51.60 to 51.78     52.84 to 53.10
2        16         51.23 to 51.30     41.19 to 41.25
3        15         36.69 to 36.88     46.66 to 46.80
4        15         62.08 to 62.35     54.50 to 54.75
5        17         50.10 to 50.32     40.71 to 40.82
6        16         35.98 to 36.28     41.04 to 41.42
7        16         45.55 to 45.64     49.13 to 49.17
8        16         35.20 to 35.46     40.37 to 40.56
======== ========== ================== ==================

Cause
-----
The bench runs the nominal sample alone. A sample's offset moves the delay of
the two directions of DIR apart by the offset over the ramp, and its own
delay moves both, by 13.8 ns below to 18.2 ns above the bench's in these
runs and in sample 4 at ff_1v32_70c. Within one conversion each direction
held its delay within 0.4 ns, because every decision of a direction sees the
same comparator.

Fix
---
Every decision is now held to the longest decision of its own direction in
the same conversion, less 5 ns, and must follow its crossing. The nominal
sample is held to the comparator bench's shortest delay at its corner as
well. A mismatch sample has no bench figure, so its own decisions are its
only reference. That reference still fails sample 4 at 20 ns, where five of
the eight decisions with DIR high came early and the longest did not, and
passes the eight samples at 4 ns. A whole direction that decided early
together on a mismatch sample would not be seen.
