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
Not found yet. The errors are single inputs of several LSB on otherwise good
dies, not gain or offset. The waveforms of the CI runs were not saved.

A scratch conversion of 221.1 nA at trim code 16 on the nominal extracted
core at ff_1v32_70c (kit PSP build, CI setting, node voltages saved) read
460, +7.19 LSB, so the latency case repeats outside sign-off. In 15 of its 17
armed phases the comparator fired 50.2 to 51.2 ns after the capacitors
crossed, and in two (VT of the first iteration and X2 of the sixth) it fired
after 24.9 and 24.6 ns. An early decision of 25 ns in one phase does not
cancel between the iterations. The charge that each ramp took to reach the
held capacitor was within the 5 to 14 ns of Iref time of the other phases,
so the capacitors and the steering did not cause it.

The same deck with xtrtol at its XSPICE default, and otherwise the CI
setting, read 454 (+1.19 LSB), and every one of its 17 delays lay between
50.4 and 51.5 ns (scratch run, 189 s of CPU against 123 s). The early
decisions therefore come from the loose step control that xtrtol 3 allows
near the logic edges, not from the circuit. The mismatch sample was not run
again.

Fix
---
None yet. Both rows stand in signoff/pending with their figures. Dropping
xtrtol 3 would cost about half as much CPU again on every conversion, and
the tolerance record, whose five inputs agreed with reltol 1e-6 within 1 LSB,
did not catch it, so the setting needs a wider comparison than those five
inputs.

