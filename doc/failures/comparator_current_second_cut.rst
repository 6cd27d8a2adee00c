.. ----------------------------------------------------------------------------
.. comparator_current_second_cut.rst  second-cut comparator over its budget
.. ----------------------------------------------------------------------------

Second-cut comparator over its current budget
=============================================

Symptom
-------
The second-cut comparator draws 11.5 uA while awake at tt_1v20_27c, 10.4 uA
at ss_1v08_0c and 11.4 uA at ff_1v32_70c, and 0.25 uA asleep (comparator
bench, schematic, 2026-12-19). The power budget of the architecture
(section 4, Budgets) plans 3.5 uA for the preamp and latch.

Cause
-----
The noise row sets the product of gain and output capacitance, the delay row
sets how fast that capacitance must move at ss_1v08_0c, and current is what
is left to turn. A preamp of 6.8 uA and a gain stage of 1.9 uA give 84.7 uV
rms at ff_1v32_70c and a 43 ns delay at ss_1v08_0c, and the buffer and latch
stages take 2.5 uA more for a decision within a few nanoseconds.

Attempts
--------
The three attempts on the current are listed in the following table
(schematic, 2026-12-19).

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - The comparator sleeps while EN is low (kept). The control logic's own
       testbench on ideal ramps has EN high for 0.29 to 0.54 of a frame from
       5 nA to 500 nA.
     - 0.25 uA asleep, so about 6.3 uA averaged over a frame at 500 nA and
       tt_1v20_27c, and 3.7 uA at 10 nA, against 6.6 uA at every input for
       the first cut
   * - Preamp, gain, buffer and latch stages at 52, 10, 8 and 4 units in
       place of 64, 12, 10 and 5
     - 9.1 uA awake at ss_1v08_0c, 83 uV rms at ff_1v32_70c, but 50.7 ns of
       delay at ss_1v08_0c, which leaves the layout less than 10 ns; not kept
   * - Preamp at 42 units with a resistor-loaded gain stage and a
       five-transistor decision stage (scratch deck)
     - 7.6 uA awake and 42 ns at ss_1v08_0c, but 124 uV rms at ff_1v32_70c;
       not kept

Status
------
Open. The frame average stays a little below the first cut's 6.6 uA at full
scale, so the power row keeps its margin, but the 3.5 uA of the budget needs a
lower noise bandwidth, which the delay row does not allow, or a preamp that
sleeps for part of each armed phase.

The third cut draws 14.67 uA awake and 0.26 uA asleep at tt_1v20_27c
(comparator bench, signoff sim of 2026-12-21, extracted core). Its tail
runs in saturation at 9 uA where the second cut's triode tail gave 6 uA, the
gain stage runs at 20 units for the short-ramp bow, and the early wake keeps
the comparator awake for 45 to 47 % of a frame at 250 to 471 nA (whole
conversions at trim code 16, extracted core), so about 7 uA averaged over a
frame at full scale. The row stays open.
