.. ----------------------------------------------------------------------------
.. trim_mismatch_walk.rst  the trim stopped on one side of its target
.. ----------------------------------------------------------------------------

The production trim stopped on one side of its target
=====================================================

Symptom
-------
On mismatch sample 3 of the accuracy bench at tt_1v20_27c the trimmed
converter read -6.04 LSB at 480 nA, against the 6 LSB limit of
code_error_mismatch, and its error grew with the input (-1, -3, -4 and -6.04
LSB at 125, 250, 375 and 480 nA), which is a gain error left by the trim
(CI run of 2026-12-19 on commit dc6e648, stopped once this was seen).

Cause
-----
At 400 nA the sample read 868 and 785 at trim codes 8 and 24, so the
interpolation put the target of 819.2 at code 17.01. Codes 17 and 18 then
both read 812, and the trim kept 17, 7 LSB from its target. The trim mirror's
error is not linear in the code under mismatch (its 16 unit bit switches in
the middle of the range), so the estimate from the two end codes can land
more than a step away, and the estimate's two neighbours then lie on one side
of the target.

Fix
---
The trim converts further codes in the direction of the target, up to three,
until two converted codes lie on either side of it, and keeps the one
nearest to it. A unit test with a 16 unit bit 1.6 % too large covers the
walk, and the trim test judges that the code kept is the nearest of those
converted.
