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

Third cut
---------
The second cut held 31 PSP instances in each copy, and every instance is
evaluated at every Newton iteration of every conversion (design review,
entries 25 and 26). The third cut keeps its principle, a level-sensitive set
and a pulse held only by the timer's charge, with 19 instances and with
estimated wire loads on the timer and on every node that sets a time.

The set is one NAND3 of TRIG, the flag served_n and ready, and its output
drives the pMOS that fills the timer. The flag needs no inverter and no
keeper. A weak pMOS clears it while TRIG is low, and it discharges through a
limit into the NAND's own stack below the flag's device, so only a set that
runs can serve it, and the set ends when it crosses, 1.5 to 2.1 ns after TRIG
rose. With TRIG held, the stack holds the flag low again once ready is up, and
during the pulse the flag keeps its charge alone for at most 100 ns. The
detector's inverter drives PULSE, which now loads only the logic's input.
Ready falls through a device that carries 1.5 times the sink's current from
VBW, 5.6 to 6.7 ns after TRIG rose, and rises at once when the pulse ends.
The note on the ready limit that kicked the timer gives the limits that were
tried first.

The wire loads are 2 fF on the timer, 1.5 fF on the flag and on ready, and
1 fF on expired and set_n. The timer capacitor XN6 was sized with them in
place. One femtofarad more on the timer lengthens the pulse by 3.5 ns at
ss_1v08_0c, 4.0 ns at tt_1v20_27c and 4.4 ns at ff_1v32_70c (scratch deck
with a held TRIG, schematic).

The oneshot bench now loads PULSE with the logic's input (2.3 fF beside the
3 fF wire load) in place of a kit buffer. With either load the second cut
gave the same widths within 0.01 ns (scratch runs of the bench's first two
setups at tt_1v20_27c and ff_1v32_70c). The table gives both cuts in the
sign-off runs of the bench (signoff sim signoff/imtick.toml oneshot, one
corner at a time, 2026-12-21, schematic), the second cut with the kit buffer
as its load. The CI less 1e-6 column of the third cut comes from the same
deck run outside sign-off at reltol 1e-6.

.. list-table::
   :header-rows: 1

   * - corner
     - width (ns)
     - second cut (ns)
     - recovery (ns)
     - second cut (ns)
     - CI less 1e-6 (ns)
     - two one-shots (uA)
     - second cut (uA)
   * - tt_1v20_27c
     - 77.81
     - 77.34
     - 0.63
     - 0.53
     - +0.018
     - 0.085
     - 0.115
   * - ss_1v08_0c
     - 67.37
     - 67.06
     - 0.41
     - 0.36
     - +0.029
     - 0.042
     - 0.062
   * - ff_1v32_70c
     - 89.40
     - 88.92
     - 0.91
     - 0.75
     - +0.003
     - 0.211
     - 0.293

Every setup gave one pulse for the held TRIG, no missing pulse and no count
error at every corner. The largest step of 20 ns shifted the figures by at
most 0.036 ns (second cut 0.035 ns), and the latency was at most 1.41 ns
(1.27 ns). The 5 ns TRIG edge moves mainly the latency, by 0.10, 0.59 and
0.20 ns at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c (0.16, 0.52 and 0.03 ns).
The supply is lower at every corner, and the idle current of one copy fell
from 30.7 nA to 7.6 nA at ff_1v32_70c.

PULSE rises in 0.09 to 0.17 ns and falls in 0.79 to 0.95 ns (20 % to 80 %,
held TRIG in a scratch deck), within the 2.5 ns that the kit's Liberty allows
at the buffer's input. The second cut's two further inverters gave edges
under 0.12 ns at the cost of four instances and their crossover current.

Three cases lie outside the bench, as in the second cut. A TRIG that rises
and falls again inside a pulse gives no pulse of its own. A TRIG that rises
again before ready has fallen refills the timer and lengthens the pulse, by
1.8 ns at ff_1v32_70c for a TRIG 8 ns after the first. A TRIG of 0.5 ns
leaves the timer short of full and gives a pulse 1.8 ns short at
ss_1v08_0c. The last two figures come from a scratch deck run at every
corner on 2026-12-21 (schematic).
