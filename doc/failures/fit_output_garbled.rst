.. ----------------------------------------------------------------------------
.. fit_output_garbled.rst  model fit read a printed figure cut mid-line
.. ----------------------------------------------------------------------------

Model fit read a printed figure cut mid-line
============================================

Symptom
-------
The accuracy bench at tt_1v20_27c stopped in the model fit with "garbled
result line: 'fit_iref_16 = 1.24853265Note: Starting dynamic gmin stepping'"
(signoff sim of 2026-12-21, extracted core, after the reset and one-shot
changes). The same deck had been read without fault in earlier runs.

Cause
-----
Each run wrote ngspice's standard output and standard error into one file.
Standard output is block-buffered there and standard error is not, so a
gmin-stepping note that ngspice writes on standard error lands wherever the
output buffer was last flushed, which can be the middle of a printed line.
The fit's static deck starts every analysis from an operating point that
needs gmin stepping, so each of its runs carries about 24 such notes, and
whether one cuts a figure depends only on where the 4 kB buffer boundaries
fall.

Fix
---
Standard error now goes to a file of its own, which is appended to the log
under a marker line once the run ends, so the printed figures are never cut
and the error scan still reads both streams. The static deck of the failed
run, run again this way, printed every fit figure whole.
