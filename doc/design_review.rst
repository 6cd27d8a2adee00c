.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, and their cover
.. ----------------------------------------------------------------------------

===========================
imtick design review record
===========================

1. Scope
========

The plan of the converter was reviewed by hand calculation against the
specification and its locked limits, with no simulation. Each finding below
was worked through a concrete failing case, and the plan was fixed before the
first circuit. The last column names the test or run that covers the fix, or
says that it is pending and why.

2. Findings
===========

The findings, their severity, the fix and their cover are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Capacitor corners read backwards. The wcs capacitor (1.65 pF, 0.31 V
       swing, 75.8 mV/us ramp) sits on ss_1v08_0c and the bcs one (1.35 pF,
       0.395 V with overshoot, lowest steering VGS) on ff_1v32_70c.
     - serious
     - Headroom restated at both corners. Pedestal sized at 75.8 mV/us. The
       comparator bench runs at each corner's own ramp up to 0.395 V.
     - Steering bench (drain 0 to 0.40 V at every corner). Comparator bench at
       0.395 V common mode at ff_1v32_70c.
   * - 2
     - Photodiode pin on the common source of the Iin pair. A 3.1 mV
       threshold step at the SIN edge moves 4 pF by 3.1 mV (25 LSB).
     - fatal for code_error_mismatch
     - Common-gate pMOS cascode on VCG between IIN and the pair. IIN may move
       at most 60 uV.
     - Steering bench (IIN movement over the SIN edge and the C1 swing at
       every corner). Accuracy at 125 nA in the mismatch run.
   * - 3
     - The error budget did not close at 480 nA (8.6 LSB), and shot noise was
       missing.
     - serious
     - Budget per input at 10 nA and 480 nA. Noise is a separate estimate.
     - Accuracy at 480 nA at both extreme corners. The model bench prints
       each share at 480 nA, computed on the model fitted at its corner.
   * - 4
     - The trim read full scale where the code clips, and fitted a straight
       line to a 1/Iref curve.
     - serious
     - The code at 400 nA at the middle trim code, 1/code taken as linear in
       the trim code at the design step, clamped to 0..31 and flagged, that
       code converted, and its neighbours until the target is bracketed
       unless it lies within a quarter step. The first procedure (codes 8
       and 24, then the chosen code and its neighbour) took about four
       conversions a trim in the CI run of a2f549e, and this one one or two in
       the CI run of fd62499 (extracted core).
     - Trim bench. Trim test with the bench reference scaled by -8 % and +8 %.
   * - 5
     - One one-shot served the latch and the pedestal, so an SREF event 3 ns
       before an edge retriggered it about 1 ns after its last pulse.
     - serious
     - A second one-shot of the same design, fired only by the logic, makes
       both pedestals.
     - RTL test with events 0, 2, 5, 10 and 20 ns before an edge in SREF and
       X2(0). Logic bench around the model (a fine input sweep, with the
       events 0 to 20 ns before an edge in SREF and in each X2 counted).
       One-shot bench (width for triggers 0 to 50 ns after a pulse).
   * - 6
     - Nothing ended an over-range frame, and a stuck comparator hung it.
     - serious
     - SREF ends at its fifth counted edge (code 1023). A third edge in one VT
       and X2 ends the conversion. Edge 36 forces EXIT.
     - RTL test and logic bench at 600 nA, 1 uA and 2 uA and with the
       comparator never firing in each armed state. Latency bench at 600 nA.
   * - 7
     - DOUT and VALID came only at frame end, and VALID only on a changed code.
     - serious
     - DOUT is loaded and VALID is high for one cycle at the EXIT edge of
       every frame. Latency is counted from the CLEAR edge to VALID.
     - Latency bench. RTL test and logic bench (one VALID per frame).
   * - 8
     - A direction swap at the preamp inputs lets the latch fire at once at
       the start of X2, after the VT pulse left the preamp saturated.
     - serious
     - DIR swaps the preamp outputs into the latch, changes only while the
       latch is held reset, and the latch is rearmed after the pulse.
     - Comparator bench (rearm after reversed inputs of 83 mV and 22 mV).
   * - 9
     - The power deck with the logic on transistors and the analog ramps would
       take about 40 minutes.
     - serious
     - The power bench adds VDDD of the logic alone on kit transistors, under
       a fixed full-scale stimulus, to VDDA of the cosimulated converter.
     - Power bench. CPU time of each bench recorded in the README.
   * - 10
     - The logic takes 1.6 to 2.0 uW, not 0.96 uW.
     - minor
     - Power table updated to 7.6 uW.
     - Power bench.

3. Second review
================

A second reading of the plan and the specification, with no simulation, gave
three more cases. Each is listed in the following table with what the project
did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - The trim removes the reference mirror's threshold-induced error at
       27 C only. That error scales with gm/I, which falls by 10 to 12.5 %
       from 27 C to 70 C, while the trim units keep their ratio. A 3 % mirror
       error then moves the gain by about 0.3 %, some 3 LSB at 480 nA, which
       the error budget's 0.8 LSB drift share does not hold.
     - serious
     - The budget needs a term for it, and the mirror chain a 3-sigma
       threshold-induced error of about 0.5 % or less.
     - Project row reference_drift of the reference bench, eight mismatch
       samples at each corner, from 1.2 V and 27 C to either end of supply
       and temperature. The mirror chain was made twice as long for it
       (design review entry 17).
   * - 12
     - A bench that trims at the corner's own supply hides the supply drift
       of the reference, which a part trimmed at 1.2 V then shows.
     - serious
     - The convert and accuracy benches, with each mismatch sample, trim at
       1.2 V and 27 C and then move both supply and temperature to the
       corner with the trim code held. The latency bench runs at the middle
       trim code, untrimmed.
     - Convert and accuracy benches (the production trim sets 1.2 V and
       27 C before its runs).
   * - 13
     - The conversion_cycles row cannot exceed 36, because a forced exit
       still ends with DOUT and VALID. An aborted conversion with a wrong
       code therefore passes it, and the five accuracy inputs may never
       reach the third counted edge.
     - serious
     - The latency bench runs inputs whose SREF event falls 10 ns after the
       second and the third counted edge, found from a 250 nA probe run at
       the corner, and 600 nA. Two project rows judge its codes: every
       in-range code within 6 LSB of ideal, and 1023 at 600 nA.
     - Latency bench, rows latency_code_error and overrange_code of the
       project's configuration.

4. Review of the first circuit
==============================

The first circuit was reviewed by reading its netlists and benches, by block
runs with mismatch at the corners, by whole conversions at inputs that its
benches do not use, and by a study of the simulator stall. Each finding is
listed in the following table with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 14
     - Armed at the real pedestal gap at ss_1v08_0c, the first comparator's
       delay spread from -5.8 to 103.1 ns over 40 seeds, and its trip points
       sat 2.1 mV before balance with 1.1 mV sigma, because its detector sat
       at a quarter of the mirror density and its 0.95 cross-coupled loads
       amplified load mismatch.
     - serious
     - Second-cut comparator: poly loads, a detector at the density of its
       loads (no early trip), a gain and a buffer stage ahead of the latch,
       and a latch that arms about 35 ns after EN. Trip sigma 0.52 mV, no
       false trip in 16 samples. The delay at the mean plus 3 sigma is
       67.5 ns on the schematic and 83.8 ns on the extracted core against the
       50 ns of the timing budget, with three attempts in the failure note on
       the comparator delay spread.
     - Comparator mismatch bench at ss_1v08_0c, 16 samples: rows
       comp_delay_mismatch (pending), comp_false_trips, comp_trip_sigma,
       comp_trip_point and comp_trip_late. Accuracy with mismatch samples at
       the extreme corners (make corner-mismatch, outside CI until a
       conversion costs about 60 s; pending row corner_mismatch_out_of_ci):
       the record of 2026-12-20, four samples at each extreme corner on the
       extracted core, read -2.04 LSB worst against 6 LSB, and every sample
       trimmed to code 16 and converted all five inputs.
   * - 15
     - Over 30 seeds at ff_1v32_70c, 8 noise estimates of the first
       comparator passed 100 uV rms, and the gain stage was not in the
       estimate.
     - serious
     - The estimate is taken at the gain stage's output, and the gain at
       0.01 V common mode rose from 7.1 to 8.3 to 13.1. Over 30 samples the
       estimate spans 79.3 to 94.4 uV rms at ff_1v32_70c.
     - Comparator noise deck, row comp_noise at every corner and
       comp_noise_mismatch with 30 samples at ff_1v32_70c.
   * - 16
     - At ss_1v08_0c, 10 to 20 fF on the preamp outputs and 5 to 10 fF on the
       gain inputs moved the first comparator's delay from 51.96 to 55.16 and
       58.41 ns, and its cell had no inner wire loads.
     - serious
     - The second cut carried estimated inner wire loads until it was drawn
       (43.1 ns at ss_1v08_0c with them). The drawn wiring came out at 1.7
       to 4.6 times the estimates, and the extracted core gives 53.75 ns at
       ss_1v08_0c, so the layout took the 10 ns that the timing budget left
       it and 6.25 ns remain under the 60 ns limit. A first floor plan with
       the latch spread out gave 83 ns and false trips (failure note on the
       detector and latch loads of the drawn comparator).
     - Comparator deck on the extracted core: row core_delay of the core's
       configuration and comp_delay of the converter's, every corner.
   * - 17
     - At the ss process, trim code 16 moved Iref by -0.110 % from 1.2 V and
       27 C to 1.08 V and 0 C, over the 0.8 LSB drift share.
     - eats a margin
     - The mirror's drains matched within 1 uV at every supply, so the cause
       was the bench reference's 1 Gohm against a pin that sits one VSG
       below VDDA. The bench reference is now a 10 Gohm sink, and the mirror
       chain is twice as long for its mismatch (failure note on the
       reference drift).
     - Project row reference_drift of the reference bench: the worst change
       from 1.2 V and 27 C to either end of supply and temperature, eight
       mismatch samples at each corner.
   * - 18
     - The codes moved by 4 LSB from reltol 1e-5 to 1e-4, the latch one-shot
       lost events at 1e-3, and a conversion cost 150 to 260 s of CPU, which
       left CI no room.
     - serious
     - A latch-free one-shot whose width moves by less than 0.01 ns from
       the CI setting to reltol 1e-6, and a comparator whose delays move by
       less than 0.1 ns. The converter runs at reltol 1e-4 with gear and sets
       xtrtol 3 in its decks, because XSPICE devices otherwise cut trtol to
       1, with steps of at most 8 ns, because at 20 ns the comparator's
       decision fell inside single steps and read 6 to 7 LSB off at
       ff_1v32_70c (failure note on the code errors at ff_1v32_70c). A PSP
       103 build with voltage limiting is built and tested, but sign-off
       loads the kit's build ahead of it, so every run uses the kit's build,
       and a conversion that stalls with it is repeated at a smaller largest
       step first. A conversion on the extracted core costs
       130 to 190 s of CPU against the 60 s target (speed records of
       2026-12-19 and 2026-12-20, failure note on the simulator stall).
     - ``make tolerance`` (the five accuracy inputs and two latency inputs
       at the CI setting and at reltol 1e-6, every corner, recorded),
       ``make oneshot-tolerance`` and ``make speed``, recorded. CPU of each
       bench in the README.
   * - 19
     - Inputs between the five of the accuracy bench bowed by 5 to 7 LSB,
       because the first comparator's input pair took its gate charge from
       whichever capacitor floated, by an amount that depended on how far
       from balance each ramp started.
     - serious
     - The preamp sleeps while EN is low, with its wells on VDDA, and every
       capacitor leaves reset while it sleeps, so each input holds a charge
       set by its own voltage. The held-input bow fell from 3.3 to 4.2 LSB
       to 0.59 to 0.81 LSB and the residue gain from about 2.018 to 1.998 to
       2.002 (comparator bow bench, schematic), and to 0.94 to 1.53 LSB on
       the extracted core, against the 0.5 LSB comparator share, with the
       attempts in the failure note on the comparator input charge. After the
       production trim, 18 inputs from 2 to 499 nA read within -0.10 and
       +1.92 LSB at the three corners on the extracted core (sweep records of
       2026-12-20; -2.08 to +2.44 LSB at the 20 ns step of 2026-12-19).
     - Comparator bow bench at every corner (row comp_bow, pending).
       ``make sweep`` at each corner, recorded.


5. Review of the drawn core and the model
=========================================

The converter with its drawn core, model, logic sign-off and datasheet was
reviewed by reading its netlists, benches, layout script and sign-off files,
by block runs at the corners on the schematic and on the extracted core, by a
profile of one whole conversion, and by whole conversions at inputs that no
bench uses. Each finding is listed in the following table with what the
project did about it. The comparator's findings were taken up by its third
cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 20
     - At ss_1v08_0c, inputs 0.01 to 0.395 V, the preamp's tail mirror has
       32 to 37 mV across it against a 111 mV saturation voltage, and the
       tail current falls by 9.6 % over the input range, so the tail is a
       degenerated source whose current follows the common mode.
     - serious
     - The third cut's tail is a mirror of 64 units under a 16 um by
       0.25 um cascode in weak inversion, whose gate is switched between
       the cascode line and VDDA, so no switch sits in the current path.
       The mirror keeps 121 to 155 mV and the cascode 102 to 790 mV over
       the corners and the input range, and the tail changes by 0.33 to
       0.53 % from 5 mV to 0.395 V (comparator_tail bench, signoff sim of
       2026-12-21, extracted core).
     - Comparator tail bench at every corner, row comp_tail_change (at
       most 1 %).
   * - 21
     - The reset_leakage row read only the held capacitor (0.020 fC at
       ff_1v32_70c), while a capacitor released near 0 V gained 0.34 fC over
       its 1.1 us hold (Y during TV), because the reset's middle node was
       lifted to VDDA and put the supply across the upper device.
     - serious
     - The row takes the worse of the two holds, each measured over its own
       length. The middle node of each reset now follows its capacitor
       through an nMOS source follower from VDDA, so the upper device never
       sees a large drain-source voltage. Off current of one reset at
       ff_1v32_70c: 21 pA at 0 V against 299 pA (failure note on the reset
       leakage).
     - Steering bench, row reset_leakage at every corner: 0.063, 0.060 and
       0.026 fC at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c (signoff sim of
       2026-12-21, extracted core).
   * - 22
     - On the extracted core at ss_1v08_0c the comparator's delay over 16
       mismatch samples reaches 83.8 ns at the mean plus 3 sigma, against
       53.7 ns at the nominal die and the specification's 60 ns. The spread
       is offset seen through a ramp that slows near balance.
     - serious
     - Three attempts of the third cut were measured with full mismatch on
       the 16 samples at ss_1v08_0c on the extracted core: 74.4, 76.2 and
       62.9 ns, the last kept, with the trip sigma at 0.45 mV (failure note
       on the comparator delay spread). The nominal delay fell from 53.8 to
       about 44 ns, but the spread of about 10 ns rms is the offset over
       the ramp, and the row stays missed.
     - Comparator mismatch bench at ss_1v08_0c on the extracted core, row
       comp_delay_mismatch (pending).
   * - 23
     - The comp_bow row measures a held-capacitor change that the sequence
       cancels, while what reaches the code, a shorter delay for a crossing
       soon after the wake (44.45 ns against 50.0 to 51.6 ns at
       ff_1v32_70c), is not measured.
     - serious
     - The preamp wakes at the TV edge and at the end of the SIN pedestal,
       a pedestal or more before the ramp, and the latch is armed at the
       ramp's start. The bow bench charges the held capacitor with Iref
       from reset while the preamp sleeps, wakes it a pedestal before the
       ramp and arms it at the ramp's start, replays X2, and takes the
       end-point bow of the event time against the charge time at eight
       levels from 5 mV. It found a shorter delay for crossings within
       80 ns of the arm, which the gain stage at 20 units brought from
       2.3 to 1.0 ns (failure note on the short-ramp decision). The row
       reads 0.21, 0.25 and 0.36 LSB at tt_1v20_27c, ss_1v08_0c and
       ff_1v32_70c (signoff sim of 2026-12-21, extracted core); the
       held-change bow is printed beside it (about 10 LSB).
     - Comparator bow bench at every corner, row comp_bow. make sweep at
       ff_1v32_70c has not been run on the third cut.
   * - 24
     - The steering bench's injection window for GRF2 contains the
       comparator's wake, which steps the held C1 by 16 mV at ff_1v32_70c.
     - moderate
     - EN rises at 9.6 us, between the GRF2 windows, and ARM a pedestal
       later. The wake step is printed against the gap (12.0 mV on C1 and
       26.4 mV on C2 at a 235 mV gap at ff_1v32_70c, extracted core,
       signoff sim of 2026-12-21), and q_grf2_off_fc no longer holds it.
     - Steering bench at every corner.
   * - 25
     - The one-shot carried no wire loads, and its timer moves about 3.7 ns
       per fF at ff_1v32_70c, so 3 fF of wiring would take the width from
       88.9 ns to about 100 ns.
     - moderate
     - The one-shot's third cut has 19 PSP instances a copy against 31,
       with estimated wire loads on its timer (2 fF), served flag and ready
       (1.5 fF each), and its detector output and set node (1 fF each), and
       its timer is sized with them in place. The width is 77.8, 67.4 and
       89.4 ns at tt_1v20_27c, ss_1v08_0c and ff_1v32_70c, within 0.5 ns of
       the cut before, and the pedestal at ss_1v08_0c is not shorter
       (oneshot bench, signoff sim of 2026-12-21, schematic).
     - One-shot bench, rows oneshot_width, oneshot_held and oneshot_missing
       at every corner.
   * - 26
     - A conversion is 66,520 Newton iterations, each of which evaluates all
       321 PSP instances, and CI's 31,330 s of bench CPU filled 93 to 99 of
       its 120 minutes on 8 cores.
     - serious
     - Sign-off simulates the core from a netlist that a make step derives
       from Magic's extraction, with each set of parallel fingers as one
       device with their count as m and the 12 shorted dummies removed (89
       MOS devices against 143, matched by LVS and accepted through
       sign-off's extracted key). The one-shot has 19 instances a copy
       against 31, and the four VDDD buffers in front of the logic are now
       its input load. The converter holds 227 PSP instances, and a
       conversion at tt_1v20_27c takes about 50,000 Newton iterations
       (scratch runs of 2026-12-21). The merged netlist gave the codes of
       Magic's within 1 LSB at the five accuracy inputs at every corner at
       0.84 of its CPU (merged-netlist record, 2026-12-21). In the CI run of
       29b8225 the command benches took 25,989 s of CPU over 120
       conversions and 13 repeats (24,778 s in that of ce030fc), against
       the 24,000 s target, which stays missed (pending row
       conversion_cpu), and the run took 78 minutes on 8 cores. With the
       comparator's third cut (225 instances) the CI run of 0c14e3b took
       29,020 s over 116 conversions and 5 repeats, because its decisions
       need a largest step of 4 ns in place of 8 ns.
     - Every command bench prints its PSP instance count, Newton iterations
       and CPU, and README section 4 keeps them for the CI run.
   * - 27
     - The production trim converted 400 nA at the middle code and
       estimated the trim code from the design step, so a die whose mirror
       step differs from design trimmed from an assumed slope.
     - moderate
     - The trim converts 375 nA at trim codes 8 and 24, interpolates the
       code in 1/code from the measured slope, clamps and flags it, and then
       checks the chosen code against a quarter of the measured step as
       before. 375 nA is an accuracy input, so a bench at 1.2 V and 27 C
       keeps the trim's conversion at the chosen code as that input.
     - Trim bench (fs_error at each process corner), trim_range (reference
       scaled by -8 % and +8 %), and unit tests of the interpolation.
   * - 28
     - A new user found no set-up command, and make ramp without Matplotlib
       printed its INL and then stopped with a traceback.
     - minor
     - README section 3 opens with one command that installs the Python
       packages and runs make sim, and one that passes the tests. Every make
       target that imports a Python package checks for it before it starts,
       and make sim gives its range message for a negative IIN.
     - Unit tests of the package check and of the IIN argument.

6. Review of the changed plan
=============================

The early wake and the CPU budget, the two parts of the plan changed by the
review above, were reviewed by reading in the same way. Each finding is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 29
     - Waking at the TV edge would release the latch as well, with less than
       a 3-sigma offset of gap for an event 0 to 36 ns before an edge at
       ss_1v08_0c, and a sample that trips 1 mV early at 471 nA would cost
       about 40 LSB at k = 0.
     - serious
     - The preamp wakes at the TV edge (EN) and the logic arms the latch at
       the end of the pedestal (ARM). At the end of an event pulse, where
       both rise together for X2, the comparator holds its latch for about
       35 ns by itself (failure note on the X2 arm at the wake).
     - make wake-edge: conversions with the SREF event 0 to 10 ns before an
       edge at ss_1v08_0c and ff_1v32_70c, on the nominal die and on the
       sample of six that trips earliest in VT(0) (record wake_edge).
   * - 30
     - C2 leaves reset at the SREF edge, where the comparator wakes, so at
       0 to 9 nA the SREF crossing follows the wake closely and reads about
       1.4 LSB low over the lowest 20 codes.
     - moderate
     - The preamp wakes at the end of the SIN pedestal, and C2 leaves reset
       at the SIN edge, while the preamp sleeps.
     - The bow bench's levels, whose crossings come from 80 ns to 5 us after
       the arm and more than a pedestal after the wake, and the accuracy
       bench's 10 nA at every corner. No conversion at 0 nA is run.
   * - 31
     - The CPU budget did not close: about 115 conversions with the
       two-code trim at about 200 s each, and no room for a stall repeat.
     - serious
     - The budget counts conversions times the loaded CPU of one, with every
       repeat after a stall. With the two-code trim, a bench at 1.2 V and
       27 C keeps the trim's conversion at 375 nA as its accuracy input, and
       the trim's check round converts the first input at the chosen code
       beside it, so an accuracy run takes seven conversions at tt_1v20_27c
       and eight at the extreme corners. The cost of a conversion fell with
       the instance count and iteration count of entry 26. The CI run of
       29b8225 made 120 conversions and 13 repeats after a stall, and the
       stalled attempts and their repeats took 5.6 % and 14.0 % of the
       time points of its command benches (trim_range aside).
     - Bench CPU and instance count of each CI run in README section 4,
       held against the budget.
   * - 32
     - The budget did not say what it leaves out of CI.
     - minor
     - The eight mismatch samples at tt_1v20_27c stay in CI. The four at
       each extreme corner run as make corner-mismatch, outside CI, because
       they would add about 10,000 s of CPU (pending row
       corner_mismatch_out_of_ci).
     - Row code_error_mismatch in CI, and the make corner-mismatch record.
   * - 33
     - The lowest crossing lies at Iref p / C, about 5.4 mV at ss_1v08_0c
       and 6.7 mV at ff_1v32_70c, while the comparator benches start at
       0.01 V.
     - moderate
     - The comparator bench ramps over 5 mV, and the bow bench's lowest
       level is 5 mV of charge.
     - Comparator and bow benches at every corner.

7. Review of the comparator's third cut
=======================================

The converter with the third-cut comparator (wake and arm apart, saturated
tail, merged extracted core) was reviewed by reading its netlists and
benches, by block runs on the extracted core, by probed whole conversions, by
a split of the supply current per block, by a study of the simulator's step
control, and by whole conversions at inputs that no bench uses after the
production trim. Each finding is listed in the following table with what the
project did about it. Entry 41 is taken up by the work on the conversion's
Newton iterations and entry 42 by the datasheet's, and both stay open in the
pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 34
     - A comparator event that reached the logic at the same time point as a
       falling clock edge was lost. At tt_1v20_27c, at an input whose
       residual is half a clock period, the VT(0) pulse and CLK's falling
       edge crossed half the supply at 6.0005 us, EN stayed high, the frame
       ran out at its tenth edge and the code was 256 LSB low.
     - fatal for the verification
     - The edge reached the logic, and d_cosim dropped its answer. When two
       input times share one analog step, it runs the logic once for each,
       and an output that only the earlier run changed is never posted. A
       separate EVENT bridge lost the same events in a sweep of the clock
       edge in 5 ps steps, so it only moved the coincidence. A dac_bridge
       tap on the four logic inputs now posts a breakpoint at every input
       change, so each step holds one input time (failure note on the lost
       comparator edge). Every whole-converter run also checks each
       decision and fails with a message, never giving a code.
     - The interface bench, 2142 cases of an EVENT rise or fall within
       40 ps of a CLK edge in SREF and every VT and X2 (row event_lost_edges
       at 0 in the CI run of 0e1475c; 37 unanswered on the untapped
       interface in a scratch run of 2026-12-21, now a planted fault). The
       event check in every whole-converter run, which failed the review's
       case at 6.0005 us without the tap. The latency bench's inputs whose
       VT(0) event falls within 0.5 ns of a falling and of a rising clock
       edge at every corner (row latency_edge_offset), and the power bench's
       run of the logic on kit cells with EVENT rises on falling CLK edges
       (row logic_falling_edge).
   * - 35
     - The noise estimate stopped one stage short of the latch. At the
       buffer output, where the latch decides, the same deck gave 98.9 uV
       rms at ff_1v32_70c and 0.01 V on the extracted core, against 82.8 uV
       for the row, and the mismatch row's worst sample scaled to about
       108 uV.
     - serious
     - The bench reads the noise at the buffer output and divides by the
       gain to there, over the band it had (27 kHz to 1 GHz). The worst of
       30 samples then read 114.5 uV, so pMOS gate capacitors of about
       29 fF on both buffer outputs (XP40, XP41) move the buffer's pole
       near 40 MHz, for a few nanoseconds of delay and no current (failure
       note on the comparator noise at the latch input). They are drawn at
       the end of the pairs row, because in the latch row they moved its
       routing and raised reset_leakage to 0.109 fC (failure note on the
       buffer capacitor placement). comp_noise reads 77.9 uV and
       comp_noise_mismatch 89.6 uV at ff_1v32_70c on the extracted core
       in the CI run of 0e1475c.
     - comparator_noise at every corner (comp_noise) and over 30 mismatch
       samples at ff_1v32_70c (comp_noise_mismatch), both read at the
       latch input.
   * - 36
     - Nothing said when the first code is right. After a 1 us supply ramp
       at tt_1v20_27c Iref was within 0.1 % only after 71 us, the one-shots
       had no sink for 20 us, and the first two codes were wrong and flagged
       valid.
     - moderate
     - The datasheet states a reset time: RST_N is held low for at least
       100 us after VDDA, VDDD and IREF are up, and the first good code at
       full-scale input is out by 140 us from the start of the ramp; at
       10 nA the first code after that reset can still be wrong. A probe
       of the bias and reference alone (schematic, 2026-12-21) put Iref
       within 0.5 % at 64 us and 0.1 % at 81 us at ss_1v08_0c, the slowest
       corner.
     - The powerup bench at every corner: a ramp of the supplies and the
       bench reference from zero, RST_N released after 100 us, and the
       first code at 480 nA against a conversion from the bias point (row
       powerup_time; a first code more than 6 LSB off fails the bench).
   * - 37
     - The comparator's frame current was understated. At the power row's
       own input (500 nA) EN is high for 56.6 % of the frame and the
       comparator averages 8.52 uA, 89 % of the analog power, and half the
       current on the same devices misses comp_delay and comp_bow.
     - moderate
     - The pending row comparator_current states the figure at 500 nA and
       the analysis, and stays open as out of reach in this topology. The
       power stretch row needs another comparator topology.
     - Power bench; pending row comparator_current.
   * - 38
     - comp_delay_mismatch no longer guarded what it was set for, and its
       text said schematic although it runs on the extracted core. The
       margin that matters, q = p + d + w against the 260 ns that the
       sequence model checked, had no row.
     - moderate
     - comp_delay_mismatch keeps its bound, says extracted core, and stays
       pending with its attempts. A row holds q at the mean plus 3 sigma at
       ss_1v08_0c and ff_1v32_70c to 260 ns. It first read 277.0 ns at
       ff_1v32_70c, where both one-shots ran up to 116 ns, so their
       detector now leans to its pMOS and the timer swings about 0.48 V at
       every corner (72 ns wide at ff_1v32_70c against 89 ns, schematic
       one-shot bench). q then read 240.2 ns at ff_1v32_70c and 218.2 ns
       at ss_1v08_0c (signoff sim of 2026-12-21, extracted core, failure
       note on the one-shot width spread), and 227.4 ns at ff_1v32_70c in
       the CI run of 0e1475c, with the buffer capacitors in the pairs row.
     - redundancy bench, 16 samples at ss_1v08_0c and ff_1v32_70c on the
       extracted core (row redundancy_margin).
   * - 39
     - The tail mirror sits at the edge of saturation: XP12 has 121 to
       124 mV against a saturation voltage of 134.5 mV at ff_1v32_70c.
     - minor
     - The tail bench prints each tail device's margin to saturation at
       both ends of the common mode.
     - comparator_tail at every corner.
   * - 40
     - trim_range ran on the schematic core, whose comparator has no wire
       loads and is 34 % faster at ss_1v08_0c than the extracted one.
     - minor
     - trim_range runs on the extracted core, as every other
       whole-converter bench does.
     - trim_range.
   * - 41
     - Step control cannot make a conversion much cheaper. A conversion at
       tt_1v20_27c and 250 nA is 225 PSP instances and 55,164 Newton
       iterations, and the CPU of one conversion differed about three times
       between machines.
     - serious
     - The budget is counted in PSP instance-iterations, at most 6 million
       a conversion. The levers (leaner one-shots, no buffer on a constant
       crossing, a lean comparator control, a larger step cap under the
       guard of entry 47) belong to the work on the Newton iterations.
     - Instance-iterations printed by every command bench; pending row
       conversion_cpu until the levers are built.
   * - 42
     - The datasheet is a sign-off log with no operating conditions or
       electrical characteristics, and its code error plot predates the
       present circuit.
     - moderate
     - A datasheet in the field's form, each figure with its run, belongs
       to the datasheet's own work.
     - Open until then.

8. Review of the changed plan, fourth turn
==========================================

The three changes that the review above made to the plan (the budget in
instance-iterations, the check that every event was answered, the power-up
rule) were reviewed by reading, against the specification and the present
netlists. Each finding is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 43
     - The named levers could not reach 4 million instance-iterations.
       Bias and reference hold no parallel units to merge, and merging
       narrow fingers with m would spread the mirror ratio by 3.8 %.
     - serious
     - The target is 6 million, from the one-shot pulses, the comparator
       control and the step cap under the guard of entry 47. Fingers stay
       as ng.
     - Instance-iterations printed by each command bench, once the work on
       the Newton iterations is built.
   * - 44
     - Even the plan's target missed the 2-core case: about 2,400 s of the
       last CI run are touched by no lever.
     - serious
     - CI fits 8 cores, and the 2-core case and the 30-minute aim stay open
       until a conversion falls well below 2 million.
     - CI minutes and instance-iterations in README section 4; pending row
       conversion_cpu.
   * - 45
     - A check keyed on the rise of EVENT alone passes a lost fall, after
       which the logic holds EVENT high and X2(0) never runs.
     - serious
     - Every EVENT fall of an unfinished frame must also be answered (the
       resets or the reference steering move), and the interface bench
       sweeps falls as well as rises.
     - The interface bench sweeps falls as well as rises (18 of the 37
       unanswered edges of the untapped interface in the scratch run of
       2026-12-21 were falls). The event check fails a conversion whose
       resets or steering do not move within 4 ns of an EVENT fall; a fall
       held 100 ns late on a copy of the top level failed at 4.7033 us,
       where it would have read 536 against 511 (scratch run of 2026-12-21,
       250 nA, tt_1v20_27c, extracted core).
   * - 46
     - A check keyed on EVENT cannot see a decision that made no pulse.
     - serious
     - The check starts from COMPOUT: each rise gives an EVENT pulse, and an
       in-range frame has its 17 events.
     - The event check in every whole-converter run, with unit tests on
       short synthetic waveforms.
   * - 47
     - A step cap above 4 ns brings back the early decisions of the failure
       note on the code errors at ff_1v32_70c.
     - serious
     - A larger cap is taken only with those decks rerun at it and a
       decision-delay check in every conversion. The cap stays at 4 ns.
       Every decision must follow its crossing and come at most 5 ns before
       the longest decision of its direction in the conversion, and on the
       nominal sample at most 5 ns before the comparator bench's shortest
       delay at its corner. A mismatch sample is held to its own decisions
       alone, because its delays lie up to 14 ns from the bench's (failure
       note on mismatch samples against the bench's delay).
     - The decision-delay check in every whole-converter run, with unit
       tests. The decks of that note and the accuracy inputs at ff_1v32_70c
       and ss_1v08_0c were rerun at 4, 8 and 20 ns: 20 ns moved sample 4 at
       480 nA by 5 LSB with eight decisions 24 ns early, which the check
       failed, and 8 ns kept every code but stalled two of 14 conversions
       (failure note on the largest time step above 4 ns).

9. Findings of the work on the Newton iterations
================================================

The levers on a conversion's Newton work were each measured alone on whole
conversions (extracted core, scratch runs and signoff sim of 2026-12-22), and
what they showed beyond their own figures is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 48
     - The top level drives each moving gate through one kit inverter fed
       with the complement of the logic's output, which an XSPICE inverter
       of 0.5 ns takes in the logic domain. The RTL and the synthesised
       gate netlist still drive true levels at those eleven ports, so the
       netlist that the power bench simulates lacks the eleven inverting
       cells that the top level stands for.
     - minor
     - The eleven ports become complements in the RTL, or the flow places
       an inverting cell at each. Their switching adds a few nanowatts.
     - Open; noted in README section 1.
   * - 49
     - The logic sees a CLK edge at the first accepted point after the
       bench clock crosses half the supply, so the edge reaches it up to a
       step late. At the SIN edge of one conversion at tt_1v20_27c (250 nA)
       that point fell 20 ps after the crossing on one circuit and 309 ps
       after it on another whose only change was the crossings, which
       shortened the SIN window by 0.42 ns, moved C1 by 0.08 mV at SREF and
       sent the later digits another way to the same code.
     - minor
     - A bench clock whose edges are short against the steps near them,
       or a breakpoint at each crossing, would bound the lag. Not changed,
       because every bench shares the frame and its figures.
     - Open; the side-by-side record compares codes across such paths.
   * - 50
     - The named levers do not reach the budget of 6 million
       instance-iterations. The crossings as inverters took 229 to 203
       instances and 0.85 times the instance-iterations over 15 conversions
       with equal codes; the one-shot's VBW capacitor as a MIM took 2 more
       instances and no iterations; ideal one-shots bound the one-shot
       lever at 15 % of the iterations; a cap of 8, 10 or 20 ns saved 11 to
       15 % but stalled or moved a mismatch sample by 5 LSB; the project's
       limited PSP build took the same iterations; the comparator's control
       changes moved single conversions by about 4 %, within the spread of
       the Newton path.
     - serious
     - The budget row stays pending with these attempts. What is left sits
       in the comparator's decisions and wakes, the logic's answers and
       clock edges, each a breakpoint after which the step restarts near
       a picosecond, and the ramps at the 4 ns cap.
     - Pending row conversion_cpu; make side-by-side.

10. Review of the answered events and the Newton work
=====================================================

The converter of commit 843c5ef was reviewed by reading its netlists, logic
and measurement code, by its unit tests, by block runs on the extracted core
and by whole conversions at inputs that no bench uses. The findings and
their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 51
     - The top level took the complement of each gate with an XSPICE
       inverter of 0.5 ns, while the RTL and its gate netlist drove true
       levels. Built by the flow, the logic and the top level would invert
       every gate, so the resets would open at CLEAR and nothing would
       convert.
     - fatal
     - The logic's ports carry the complement (GIN1_N to FIRE_N, GIN2
       dropped), and the XSPICE inverters are gone. The frame takes its
       operating point with the logic in reset, because d_cosim starts
       with every output at 0 (failure note on the operating point of the
       complement ports).
     - Structural test of the top level; logic testbench, reset test and
       flow on the new ports; the power bench's gate netlist; make
       side-by-side against 843c5ef, codes within 1 LSB at the five
       accuracy inputs at every corner (record of 2026-12-22).
   * - 52
     - The comparator delay binds at ss process, 1.08 V and 70 C (56.36 ns
       on the extracted core against 53.42 ns at 0 C), a temperature at
       which no row judged it.
     - serious
     - The locked rows comp_delay and core_delay are judged at 0 and 70 C
       at each corner's process and supply. The 3-sigma delay there read
       82.64 ns over 16 samples, recorded beside comp_delay_mismatch.
     - comp_delay and core_delay at both temperatures; pending row
       comp_delay_mismatch.
   * - 53
     - The event check took an EVENT rise that found EN already low as
       answered, so a stuck or early enable passed.
     - serious
     - Such a rise is a miss, except in an overflow frame after its stop.
     - Unit tests with EN stuck low, EN dropped 20 ns before the event and
       EN never woken after the third event.
   * - 54
     - The latency bench put only the fall of the VT(0) pulse on the clock
       edges, while the lost event was a rise on a falling edge.
     - moderate
     - Both edges of the pulse are placed on both clock edges. The
       interface bench is named as the guard of lost edges, and these
       conversions as its check on transistors.
     - Latency bench, four edge inputs, latency_edge_offset 0.163 ns at
       tt_1v20_27c (signoff sim on 63de239); rows event_lost_edges and
       fire_lost_edges name the interface bench as the guard.
   * - 55
     - Judgements of the interface, power, power-up and latency benches had
       no unit test, no row bounded the interface bench's cases or shared
       input steps, and powerup_time could not exceed its bound.
     - serious
     - Known-answer tests for each judgement; rows interface_cases (at
       least 2142) and interface_shared_steps (0); the power-up bench
       prints when IREFO and the bias have settled to 0.5 LSB, against
       the 100 us reset.
     - Unit tests; rows interface_cases and interface_shared_steps (2142
       cases, 0 shared steps, signoff sim on 86e03ea); row powerup_settle at
       every corner, 81.47 us at ss_1v08_0c (signoff sim on c1d8757, block
       run of the bias, the reference and the one-shots).
   * - 56
     - The pending row psp_osdi_ignored named no check that failed.
     - minor
     - Removed; psp_limited_build states the fact.
     - signoff/pending.
   * - 57
     - No row bounded the pedestal one-shot's width after a latch pulse on
       the shared VBW, which the SIN pedestal does not cancel.
     - moderate
     - The oneshot bench converts gaps of 0 to 1000 ns after a latch pulse
       with both cells on one VBW (0.313 ns at ss_1v08_0c, 0.508 ns at
       ff_1v32_70c, signoff sim on 09c4d55, schematic one-shots).
     - Row pedestal_width_change at every corner.
   * - 58
     - The steering bench still switched GIN2 and drove the gates through
       kit buffers.
     - minor
     - It ties GIN2 to VDDA and drives each moving gate through one kit
       inverter, as the top level does; reset_leakage read 0.0970 fC at
       ff_1v32_70c either way (signoff sim on 1267acd, extracted core).
     - Steering bench rows.
   * - 59
     - Figures in the README and the datasheet named runs of earlier
       circuits, or a date on which several CI runs fell.
     - moderate
     - README figures name their commit, and the datasheet names the
       commit of its CI run and whether its tree was clean.
     - make datasheet; README sections 2, 4 and 5.
