.. ----------------------------------------------------------------------------
.. model_fit_ramp_stall.rst  model fit's ramp deck stalled at ff
.. ----------------------------------------------------------------------------

Model fit's ramp deck stalled at ff_1v32_70c
============================================

Symptom
-------
In the CI run of 62269ef (2026-12-22) the model fit's ramp deck stopped at
19.8 us with "Timestep too small" at ff_1v32_70c, so the accuracy and model
benches gave no figure there and code_error, inl and model_agreement failed
unmeasured. The planted one-shot fault then caught nothing, because inl
failed without it too.

Cause
-----
The ramp deck holds the comparator and the latch one-shot, and the kit's PSP
103 has no voltage limiting. The one-shot's skewed detector (failure note on
the one-shot width spread) moved the deck's time points, and one of them
stalled, as the kit's build stalls about one whole conversion in five.

Fix
---
The fit repeats a stalled deck once with chgtol 1e-15, the charge tolerance
of the one-shot and bow benches, and fails if the repeat stalls too. Run that
way, the deck finished in 70 s of CPU and the model bench at ff_1v32_70c gave
INL 0.216 LSB and DNL -0.188 LSB (signoff sim of 2026-12-22 on the netlists of
that CI run). Decks that do not stall run as before, so the fit at the other
corners is unchanged.
