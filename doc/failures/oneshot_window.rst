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

Second cut
----------
A scratch copy of the oneshot bench, run outside sign-off with the project's
PSP build at tt_1v20_27c on 2026-12-19 (schematic), showed that the first cut
also ended its pulse early at reltol 1e-4: with the 20 ns largest step the
width fell from 80.2 ns to 67.9 ns, two pulses were missing and the pulse
count was wrong. The timer ramp was resolved, but a step that overshot the
end of the pulse was retried from its own iterate, in which the latch had
already flipped and the timer was precharged, and that state was as valid a
solution at the earlier time as the true one.

The second cut holds no state in a regenerative latch. The pulse lasts while
the timer node is above the detector's threshold, and after the set only the
starved sink moves that node, so no time step can end the pulse early. The
set is level-sensitive: the timer is charged to VDDA while TRIG is high, a
served flag is clear and ready is up. The flag charges through a current
limit during the set, which ends the set 1.6 to 2.5 ns later with the timer
full, and a limited keeper then holds it until TRIG falls, so a held TRIG
gives one pulse. Ready falls through a limit 5.5 to 7.5 ns after the set
began, so a TRIG that rises during a pulse waits for its end, and a trigger
at the end of a pulse is never lost. Every state node is moved only through a
current limit, so a long step cannot carry it across its threshold.

The width is set by the timer capacitor XN8, about 4.9 ns per 0.1 um of its
width at tt_1v20_27c and 5.6 ns per 0.1 um at ff_1v32_70c. The one-shot
tolerance record gives the bench at every corner at the CI setting and at
reltol 1e-6. The table gives its main figures.

.. list-table::
   :header-rows: 1

   * - corner
     - width (ns)
     - CI less 1e-6 (ns)
     - held pulses
     - missing
     - two one-shots (uA)
   * - tt_1v20_27c
     - 77.28
     - -0.005
     - 1
     - 0
     - 0.115
   * - ss_1v08_0c
     - 67.03
     - -0.006
     - 1
     - 0
     - 0.062
   * - ff_1v32_70c
     - 88.81
     - +0.001
     - 1
     - 0
     - 0.293

At reltol 1e-4 with the default chgtol the same scratch bench gave widths
within 0.08 ns of reltol 1e-6 and a largest-step shift of at most 0.48 ns at
the three corners, with no pulse missing. The first cut drew 0.102 uA at
tt_1v20_27c and 0.236 uA at ff_1v32_70c in the same bench at reltol 1e-5, so
the second cut costs 13 % more at typical, within the 0.3 uA of the power
budget.
