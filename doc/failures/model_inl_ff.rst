.. ----------------------------------------------------------------------------
.. model_inl_ff.rst  model INL over its limit at ff_1v32_70c
.. ----------------------------------------------------------------------------

Model INL over its limit at ff_1v32_70c
=======================================

Symptom
-------
The model bench reads an INL of 2.27 LSB at ff_1v32_70c against the 2 LSB
limit of the inl row, and 0.83 LSB at tt_1v20_27c and 1.06 LSB at ss_1v08_0c
(signoff sim of the model bench and make ramp, model fitted on the extracted
core, 2026-12-20). Against the transistor sweep records the model reads up to
3 LSB low at ff_1v32_70c (330 nA), 2 LSB at ss_1v08_0c and 1 LSB at
tt_1v20_27c (model sweep record). The transistor sweep itself stays within
-0.10 and +1.44 LSB at ff_1v32_70c, so the INL is the model's and not the
circuit's.

Cause
-----
Not yet found. The held-input step that the fit gives at ff_1v32_70c falls by
0.4 mV from the 20 mV to the 100 mV level. To save CPU the fit takes that
step on a fast ramp at every level above 20 mV. A single run at ff_1v32_70c
compared the fast ramp, the fast ramp with a pause and the corner's own slow
ramp: at 100 mV they gave -0.44, -0.46 and -0.48 mV, and at 300 mV -0.49,
-0.53 and -0.75 mV. The extra -0.26 mV on the slow ramp fits a gate current
of about 90 pA on the ramping input at 70 C, which the model does not carry,
because its leakage acts only on a capacitor that takes no branch current.

Fix
---
None yet, and no fix has been tried. The row stands in signoff/pending, and
so does the planted one-shot fault, whose row already fails at this corner
without the patch. The next step is to take the held step on the corner's
own ramp at every level and to give the model a current on the ramping
input.
