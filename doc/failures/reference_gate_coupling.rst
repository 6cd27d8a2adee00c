.. ----------------------------------------------------------------------------
.. reference_gate_coupling.rst  a steering gate rail coupled into IREFO
.. ----------------------------------------------------------------------------

A steering gate rail coupled into the reference node
====================================================

Symptom
-------
On the extracted core the converter read about 5 LSB low at the bottom of
the range, while the same circuit on the schematic and on the extracted core
without its wiring inside the steering network read within 1 LSB. At trim
code 16, tt_1v20_27c and 62.5 nA the extracted core gave code 123 against the
ideal 128, and 250 nA gave 507 (scratch conversions with the node voltages
saved, kit PSP build, CI setting). The comparator delay was 50 ns within
1.4 ns in every armed phase, so the delay did not cause it.

Cause
-----
The charge that each ramp needed to reach the held capacitor, measured from
the saved waveforms as Iref-on time since the capacitor left reset, showed a
constant offset between the capacitors: C2 ramping over C1 needed 39 to 55 ns
more than the charge that C1 held, and C1 ramping over C2 needed as much
less, at every level from 26 to 97 mV. The SREF ramp, which starts from the
dump branch and not from a handover, needed only 26 ns more. An offset of
either sign cancels between the iterations, but SREF saw a different one, so
the difference reached the code with the weight of the first iteration.

The extraction held 2.55 fF between the GRF2 gate rail and IREFO, against
0.08 fF for GRF1 and 0.13 fF for GRFG, because the GRF2 rail ran beside the
IREFO rail on Metal2 across the whole steering row. Each edge of GRF2 moved
about 3 fC through IREFO into whichever capacitor carried the current. A
conversion with the parasitic capacitors of the steering network's inner
nodes left out read 129, and one with those of the comparator left out still
read 122, which placed the fault in the steering wiring.

Fix
---
A VDDA shield on Metal2, tied to the well ring, runs between the IREFO rail
and the Iref gate rails, which move up by one track. GRF2 to IREFO is now
0.23 fF, about what the source straps crossing under each gate rail leave
(0.07 fF a crossing). The capacitor offset fell to 4 to 11 ns, and the same
conversions gave 128 at 62.5 nA and 513 at 250 nA, at 115 s of CPU each
(scratch conversions, extracted core, kit PSP build, CI setting). The charge
that the steering bench measures on C2 when GRF2 turns on fell from -3.11 fC
to -0.34 fC, against -0.0007 fC on C1 for GRF1 (``signoff sim`` of the
steering bench at tt_1v20_27c, extracted). The core's sign-off passed with
the shield.

The bench printed this step from the first extraction, but no row holds it,
so nothing failed. The injection steps are figures of the real-number model,
whose comparison with the transistor codes will bound them.

The Iin gate rail GIN2 still has 1.8 fF to SIN, which is harmless because
GIN2 never switches in a frame.
