.. ----------------------------------------------------------------------------
.. sim_interrupt.rst  an interrupted make sim kept starting ngspice runs
.. ----------------------------------------------------------------------------

An interrupted make sim kept starting ngspice runs
==================================================

Symptom
-------
A SIGINT to the process group of a stand-in for make sim's conversions (two
batch runs at once from a queue of five, a sleeping Python process in place
of each ngspice, scripted check of 2026-12-22 on the code of commit 7220e6f)
killed the two runs, and two more started within 3 s. A SIGINT to the Python
process alone left both runs going. Neither process ended within 20 s, and
the Python traceback came only after every queued run had finished.

Cause
-----
The KeyboardInterrupt reaches the main thread alone, which waits on the
conversions inside a thread pool. Leaving the pool waits for its workers,
and they go on through the whole queue, so each queued conversion starts a
new ngspice, which the terminal's signal came too early to reach. A run that
got no signal of its own is waited for to its end.

Fix
---
make sim installs its own SIGINT handler. It kills every ngspice that the
process has started and makes each run asked for afterwards fail without
starting, so the pool drains at once. The command then prints "make sim:
interrupted" and ends by SIGINT, after which make adds its own Interrupt
line. A unit test interrupts the stand-in both ways and finds no run left
and no run started after the interrupt. The same SIGINT, sent to a make sim
on this tree 3 s after its first four ngspice runs had started, gave those
two lines and left no ngspice running (make sim with JOBS=4, on the tree
of this fix).
