.. ----------------------------------------------------------------------------
.. largest_step.rst  a largest time step above 4 ns on the present circuit
.. ----------------------------------------------------------------------------

Largest time step above 4 ns
============================

Symptom
-------
A larger step cap was tried as a lever on the Newton iterations of a
conversion (architecture, section 4, Budgets). At tt_1v20_27c, 250 nA and
trim code 16 it saved little, as the following table shows (scratch runs of
2026-12-22, extracted core, kit's PSP build, one thread, code 511 at every
cap).

========== =================== =========================
cap        Newton iterations   instance-iterations (229)
========== =================== =========================
4 ns       55,880              12.80 M
8 ns       49,717              11.39 M
10 ns      48,783              11.17 M
20 ns      47,525              10.88 M
========== =================== =========================

The decks of the failure note on the code errors at ff_1v32_70c were run
again on the present circuit at 4, 8 and 20 ns, with the decision-delay check
on. The codes are given in the following table. Sample 5 took its production
trim code of the CI run of 0e1475c (17), and sample 4 code 16, as in that
note.

=============================== ======= ============== ==================
deck                            4 ns    8 ns           20 ns
=============================== ======= ============== ==================
latency, 221.1 nA, ff_1v32_70c  452     452, stalled   452
                                        once
sample 4, 480 nA, ff_1v32_70c   979     979            984, early
                                                       decisions
sample 5, 375 nA, tt_1v20_27c   766     766            766
=============================== ======= ============== ==================

The five accuracy inputs at trim code 16 gave the codes in the following
table.

======= ============= ============= ============= ============= ============= =============
input   ff 4 ns       ff 8 ns       ff 20 ns      ss 4 ns       ss 8 ns       ss 20 ns
======= ============= ============= ============= ============= ============= =============
10 nA   21            21            21            21            21            21
125 nA  255           255           255           255           256           256
250 nA  510           510           511           511           511           511
400 nA  817           817           817           819           819, stalled  819
                                                                once
480 nA  981           981           981, stalled  982           982           982
                                    once
======= ============= ============= ============= ============= ============= =============

Cause
-----
At 20 ns the comparator of sample 4 decided inside long steps again. Its
decisions normally come 66.7 to 67.7 ns (DIR low) and 58.7 to 59.7 ns (DIR
high) after the crossing, and at 20 ns eight of its 17 came 24 ns early
(34.6 to 43.6 ns), which moved the code by 5 LSB. The check failed the
conversion at the first of them (8.6552 us).

At 8 ns every code stayed within 1 LSB of its 4 ns code and no decision came
early, but two of 14 conversions stalled ("Timestep too small", the latency
deck at 5.09 us and 400 nA at ss_1v08_0c at 10.03 us) and were repeated at
the default xtrtol. None of the 24 conversions at 4 ns stalled. A repeat
costs more iterations than the cap saves, and the ss_1v08_0c inputs took
285,726 iterations at 8 ns against 256,337 at 4 ns.

Fix
---
The largest step stays at 4 ns (scripts/converter.py). Every whole
conversion now checks the delay of each decision after its crossing
(scripts/event_check.py), so a step that lets the latch decide early fails
the conversion rather than moving its code. The cap cannot bring a
conversion near the budget of 6 million instance-iterations, which needs the
other levers of design review entry 43.
