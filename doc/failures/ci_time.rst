.. ----------------------------------------------------------------------------
.. ci_time.rst  CI did not end within its 120 minutes
.. ----------------------------------------------------------------------------

CI did not end within its 120 minutes
=====================================

Symptom
-------
The CI run of the landing after commit bdcd3d0 stopped at its limit of 7200 s.
The same work had taken 102 minutes on 8 cores in a fresh clone the day
before (commit 5743a50), and the landing before it had taken 6101 s for work
that had run in 91 minutes.

Cause
-----
The command benches took 40,121 s of CPU over 231 conversions and 60 repeats
after a stall, 174 s a conversion at the largest step of 8 ns. 144 of those
conversions were mismatch samples, each trimmed with its own draw: eight at
tt_1v20_27c for code_error_mismatch and four at each extreme corner for the
project row of the accuracy bench. The CPU budget of the architecture
(section 4, Budgets) fits the samples at the extreme corners only at about
60 s a conversion. Each bench also ran its conversions one after the other,
so its longest runs, nine conversions of the accuracy bench, held the end of
the run while other cores stood idle, and the PSP build check and the core's
sign-off ran before the converter's sign-off began.

Fix
---
The samples at the extreme corners run as make corner-mismatch, outside CI,
and stand in signoff/pending (row corner_mismatch_out_of_ci) until a
conversion costs about 60 s. The latency bench runs at the middle trim code,
with no production trim, which takes its conversions from 8 to 4 at each
corner. Each command bench runs two conversions at once, and make test runs
the PSP build check and the core's sign-off beside the converter's. The
CI run of a2f549e made 147 conversions and 34 repeats after a stall, and took 147 minutes on this machine, with the command benches at 55,198 s of CPU.

Conversions on this machine on 2026-12-20 took 246 to 356 s of CPU each
(signoff sim of the latency bench and a scratch run of the speed deck), about
twice the speed record's figures of the day before, so the CI time depends on
the machine as much as on the work.

A profile of one conversion (perf, 3 us of a frame at tt_1v20_27c) put about 70 % of its time in the PSP 103 evaluations and their maths. On a 10 us deck KLU, itl4 25, trtol 7, logic edges of 0.2 ns and 100 pF on each supply changed the Newton iterations by 2 % or less, and the trapezoidal rule by 14 %, so none was taken (scratch runs, not committed).

Second time over the limit
--------------------------
The landing after commit 155ffb6 stopped at 7200 s again, after a run that had
taken 147 minutes here. In the CI run of a2f549e the production trim made 76 of
the 147 conversions: it ran 19 times (eleven in the accuracy bench, three each
in the convert and trim benches, two in the trim test), with four to six
conversions each at codes 8 and 24 and then at the estimate's two neighbours.

The trim now converts 400 nA at the middle code, takes the code that reaches
the target at the design step, and stops there when that code lies within a
quarter step of the target (design review entry 4). Otherwise it converts the
neighbour toward the target and walks on as before. The trim bench runs its
untrimmed full scale beside the trim's first conversion and reuses it when the
trim keeps the middle code, and a stalled conversion is repeated at the
default xtrtol first. In the CI run of fd62499 (2026-12-20, fresh clone, empty
HOME, 8 cores) every trim at a nominal corner took one conversion and every
sample one or two, the trim codes were those of the run before, and the
command benches took 31,330 s of CPU over 96 conversions and 13 repeats. The
whole run took 93 minutes, with 85 minutes in the converter's sign-off. The
accuracy bench still holds more than half of that CPU, because its eleven runs
each make five conversions after the trim.

Sixteen ngspice runs on the 8 cores, as sign-off's eight bench threads with two
conversions each give, took about 8 % more CPU a run than eight (scratch runs
of the first 10 us of a conversion at 250 nA, tt_1v20_27c, extracted core,
66 to 74 s against 74 to 78 s), so the
conversions at once do not explain the CPU of a conversion.

The run folders of the CI run of fd62499 (their start and last write times,
read after the run) show 8 to 14 ngspice runs under way from the 5th to the
84th minute of the converter's sign-off, and 7 to 8 in its last minutes,
so its cores were not left idle, and a scheduler that fills idle cores would
not shorten it. The record of the samples at the extreme corners
(make corner-mismatch, 2026-12-20) took 15,340 s of CPU over 53
conversions, about 32 more minutes of CI on 8 cores.
