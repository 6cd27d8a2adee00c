.. ----------------------------------------------------------------------------
.. oneshot_window.rst  a narrow set window lost comparator events
.. ----------------------------------------------------------------------------

One-shot lost comparator events
===============================

Symptom
-------
At reltol = 1e-3 the whole-converter run at tt_1v20_27c hung in SREF. The
comparator output rose at 4.63 us, but the latch one-shot never gave a pulse,
so SREF ran to its fifth edge and the code was 1023.

Cause
-----
The one-shot sets its latch only while TRIG is high and a chain of three
slow inverters has not yet caught up, a window of a few nanoseconds. The
simulator took one 3 ns step across the comparator's edge, the window closed
within the same step, and the set was missed. On silicon the same structure
depends on the trigger's edge rate.

Attempts
--------
Two level-sensitive one-shots were drawn up in place of the window: one with
an armed latch held by charge on a 15 fF MIM, and one with static latches
throughout. The first stalled the simulator more often than the window design
and the second let a trigger's kick clear its armed latch, so neither was
kept.

Status
------
The window design is kept. At reltol = 1e-5, the tolerance that the
simulator stall needs (see that note), the step control shortens the step at
the comparator's edge, and no event was lost in the eight cosimulated
conversions from 10 to 480 nA at tt_1v20_27c (schematic). The window's
dependence on the trigger's edge rate on silicon stays open for the
one-shot's redesign.
