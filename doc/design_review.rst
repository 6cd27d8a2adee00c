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

