.. ----------------------------------------------------------------------------
.. oneshot_iterations.rst  one-shot Newton work bounded by its timer
.. ----------------------------------------------------------------------------

One-shot Newton work bounded by its timer
=========================================

Symptom
-------
A second attempt at a one-shot that costs clearly fewer Newton iterations a
pulse found no structure that saves 10 % of a conversion's iterations. The
work of one copy was measured in a scratch deck. One one-shot sits on the
bias with 12 fF on VBW and behind a kit buffer, and PULSE carries 3 fF of
wire and 2.3 fF of logic input. The deck uses the conversions' header at
tt_1v20_27c with the 4 ns largest step. It gives eight triggers of 3 ns,
because COMPOUT falls 2.1 ns after EVENT rises in a conversion, and eight
triggers held for 500 ns, each at a random phase. The figure for a cell is
its iterations less those of the same deck with a cell that only loads TRIG
with 2 fF, weighted for 17 latch pulses and 9 pedestals (scratch runs of
2026-12-22, schematic). The following table gives the figures.

.. list-table::
   :header-rows: 1

   * - cell
     - latch pulse
     - held pulse
     - 17 and 9 pulses
   * - as on main
     - 470
     - 489
     - 12,397
   * - XP8 at 0.15u x 2u
     - 380
     - 417
     - 10,221
   * - the same with the junctions of a 0.15u device
     - 377
     - 434
     - 10,325
   * - XP8 at 0.15u x 2u and XP7 at 0.15u
     - 387
     - 372
     - 9,933
   * - XP8 at 0.15u x 4u
     - 445
     - 444
     - 11,565
   * - XP8 at 0.15u x 2u and XN9 at 0.3u
     - 378
     - 435
     - 10,350
   * - XP8 at 0.15u x 2u and XN10 at 0.3u
     - 376
     - 443
     - 10,401
   * - XP8 at 0.15u x 2u, PULSE from a NAND of expired and set_n
     - 377
     - 406
     - 10,079
   * - XP8 at 0.15u x 2u, detector and output as ideal sources
     - 411
     - 425
     - 10,830
   * - XP8 at 0.15u x 2u, VBW held by an ideal source
     - 403
     - 452
     - 10,925
   * - bare chain, with no served flag and no ready
     - 301
     - 296
     - 7,788
   * - bare chain with XP7 at 0.15u, with XP4 at 0.3u
     - 296, 297
     - 286, 313
     - 7,611, 7,868

In a shorter deck of three pulses of each kind, which gave 12,460 for the
cell as it is and 9,945 with XP8 at 0.15u x 2u, each of the following cost
more than XP8 alone: TRIG's device in the middle of the stack and ready's at
its foot (10,794), XP5 at 0.3u (10,639), XP8 at 0.15u x 1u (10,701) and at
0.15u x 0.5u (11,356).

Cause
-----
Most of the work lies in the timer chain, which every variant keeps: the
fill, the starved ramp through the detector's threshold and the fall of the
output. In the bare chain the set costs about 110 iterations and the end of
the pulse about 100. The end has only 13 accepted points, so most of its
cost is rejected steps and Newton work where a 4 ns step meets the fall of
PULSE. Ideal sources for the detector and the output, or an ideal VBW, saved
nothing. The bare chain cannot give one pulse for a held TRIG, yet it still
costs 64 % of the whole cell, so a new structure for the flag and ready could
save at most about 4,600 iterations in the deck (8.5 % of a conversion's
54,107) and about 7 % in a conversion. The ideal stand-ins of the first
attempt saved 15 % because their edges are scheduled events, which the step
control meets at breakpoints.

Fix
---
The cell stays as it was. With XP8 at 0.15u x 2u, ready rises over 1 to 2 ns
after PULSE has fallen, not at once in the middle of the fall. That change
kept the oneshot and redundancy rows, the retrigger change and the VBW kick
at the three corners, and the codes at the five accuracy inputs at trim code
16 within 1 LSB at ss_1v08_0c and ff_1v32_70c (signoff sim of the oneshot
and redundancy benches and scratch conversions on the extracted core,
2026-12-22). It saved about 4 % of the iterations (52,043 against 54,107 at
tt_1v20_27c, 250 nA, trim code 16, with the junctions of a 0.15u device),
which is within the spread of about 4 % that any change of the Newton path
gives a single conversion, and each cell stalled once in the fifteen
conversions. It was not taken.
