.. ----------------------------------------------------------------------------
.. wake_enable_glitch.rst  the early wake opened EN at two edges
.. ----------------------------------------------------------------------------

The early wake opened EN at two edges
=====================================

Symptom
-------
In the first cut of the separate wake and latch-arm outputs, the control
logic testbench flagged EN in all 398 frames (make rtl-test, Icarus, zero
delay, 2026-12-21). EN moved twice in one time step at the SIN edge and at
the end of the SREF pulse and of every X2 pulse but the last, so the preamp
could wake for a gate delay at the moment that a capacitor left reset. Every
code was still correct.

Cause
-----
The wake term combined two signals that move at one edge. At the SIN edge
live_phase rises and sin_toggle flips, and the wake was live_phase and not
sin_pending. At the end of a finishing pulse ~EVENT rises while finish_token
flips, and the wake compared owner with finish_token.

Fix
---
The SREF wake is a register of its own in the pedestal domain, set by the
SIN pedestal as it ends. The TV wake compares owner with a token taken at the
rising edge of EVENT, whose copy at the falling edge is finish_token, so
nothing in the wake moves as EVENT falls. ARM is taken from EN. The
testbenches check where EN and ARM rise, that ARM is never high without EN
and that no capacitor leaves reset with EN already high.
