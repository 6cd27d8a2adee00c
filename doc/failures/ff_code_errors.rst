.. ----------------------------------------------------------------------------
.. ff_code_errors.rst  two code errors past 6 LSB at ff_1v32_70c
.. ----------------------------------------------------------------------------

Two code errors past 6 LSB at ff_1v32_70c
=========================================

Symptom
-------
In the CI run of 2026-12-19 on commit a20f3a5 (extracted core) two rows
missed their 6 LSB limit at ff_1v32_70c. Mismatch sample 4 of the accuracy
bench read 977 at 480 nA (-6.04 LSB) after a trim to code 16, while its other
inputs read within 2 LSB. The latency bench read 459 at 221.1 nA (+6.17 LSB),
an input whose SREF event falls 10 ns after a clock edge, while 345.9 nA read
708 (-0.4 LSB). Over the eight tt_1v20_27c mismatch samples the worst error
was 6.00 LSB (sample 5, -6 at 375 nA), at the limit.

Cause
-----
Not analysed yet. The errors are single inputs of several LSB on otherwise
good dies, not gain or offset, and the comparator's delay spread under
mismatch (83.8 ns at 3 sigma against the 50 ns of its timing budget, pending
row comp_delay_mismatch) is the first thing to look at. The waveforms of both
runs were not saved.

Fix
---
None yet. Both rows stand in signoff/pending with their figures.
