.. ----------------------------------------------------------------------------
.. model_last_lsb.rst  model against transistor codes, the last LSB
.. ----------------------------------------------------------------------------

Model misses the transistor codes by 2 to 4 LSB
===============================================

Symptom
-------
The accuracy bench on the schematic, with the model fitted to the sequence
that wakes the preamp a pedestal before VT and at the end of the SIN pedestal
before SREF, gave the codes in the following table at trim code 16
(2026-12-21). model_error_lsb was 3 at tt_1v20_27c and 4 at ss_1v08_0c,
against the specification's 2 LSB.

========== ============= ======== ============= ======== ============
input      tt_1v20_27c   tt model ss_1v08_0c    ss model tt model, VT
           transistor             transistor             bow table
========== ============= ======== ============= ======== ============
10 nA      21            20       24            20       20
125 nA     254           256      256           256      256
250 nA     511           512      513           512      512
375 nA     771           768      770           768      768
480 nA     985           984      984           984      983
========== ============= ======== ============= ======== ============

The last column is a first run at tt_1v20_27c, whose bow cases charged the
held input asleep and woke the preamp a pedestal before the arm. The other
model columns have bow cases that replay SIN and SREF. The transistor codes
were equal in both runs at tt_1v20_27c.

At ff_1v32_70c the bench gave no figure. The fit's Iref table takes the trim
units' currents one by one and checks that they add up at code 31 within
2e-5, and at ff_1v32_70c they missed by 2.4e-5 on the schematic (also with
the table's operating points at reltol 1e-6, scratch run), so the fit stopped
the bench before either row was measured. The check is unchanged by the
refit, and on the extracted core the fit passed it at ff_1v32_70c.

Cause
-----
Part of the difference is in the transistor codes, which move with the
simulator's largest time step. Each conversion of the bench runs at the whole
converter's largest step of 8 ns with no time points while the comparator
decides, and the latch's decision is then resolved only to about one step.
The SREF crossing-to-pulse delay of the five conversions at tt_1v20_27c was
34.8, 25.8, 25.0, 34.6 and 28.3 ns (10 to 480 nA). The fit's own ramp run
shows the same spread. Its paced cases, with time points every 2 ns while the
comparator decides, gave 34.8 to 35.0 ns, and its unpaced cases gave 26.1 to
34.4 ns. The model takes the paced delay. The SREF delay enters the code once,
so 9 ns short at 125 nA costs about 2 LSB, and the error of every later
crossing is doubled by the residues that follow.

The bench's conversions at 125 nA and at 375 nA at tt_1v20_27c, run again with
a largest step of 2 ns and nothing else changed (scratch runs, trim code 16),
gave codes 257 and 769 in place of 254 and 771, with SREF delays of 34.9 and
34.8 ns. Against those codes the model is 1 LSB low at both inputs. The other
inputs and corners were not run again.

The rest is in the model. The event times of each transistor conversion were
compared with those of the model at the same input and trim code, and the
error that each crossing adds was separated from the error that it inherits
(an error in SREF or X2 moves the next VT event by its negative, and an error
in VT moves the X2 event by twice its value). At 10 nA at tt_1v20_27c, where
no SREF delay is short, every X2 crossing of the transistors comes 6.6 ns
later than the model's and every VT crossing 5 ns earlier. At ss_1v08_0c the
first X2 crossing comes 10.5 ns later at four of the five inputs and the first
VT crossing 6 to 19 ns earlier. The X2 part matches Iref's
own steps after a latch pulse. Iref leaves the capacitor it ramped and enters
the other as the pulse ends, and at tt_1v20_27c the pair then sat at +0.23 mV
(left) and -0.49 mV (entered) against the reset level of -0.26 mV. The model
adds Iref's step only as the sum over one on-off cycle (7.6 aC), when Iref
leaves a capacitor. Steps placed apart in a scratch copy of the model took the
X2 error at 10 nA from +6.6 to -3.1 ns but moved no code at the five inputs at
tt_1v20_27c. The VT part was not found.

Three further terms were examined and are not the missing LSB.

* A held input charged while the preamp is awake ends lower than one charged
  asleep (0.47 against 0.12 mV below its charge at 0.3 V, tt_1v20_27c). C1
  takes most of its SIN charge awake, so the bow cases now replay SIN and
  SREF. The table changed by up to 0.16 mV and one code moved (983 to 984 at
  480 nA). This is the bow term of design review entry 23.
* The latch pulse is 79.1 ns wide in the conversion and 65.6 ns in the fit's
  ramp run, where ARM stays high through the pulse. A scratch parameter file
  with 79.1 ns moved no code, because the width cancels with the roles
  alternated.
* At ss_1v08_0c the latch one-shot gave no pulse for three unpaced bow cases
  (100, 150 and 300 mV) of the replayed sequence, although OUT rose, and the
  fit stopped the bench. Every unpaced case now gets time points from 0.3 us
  before its expected crossing, and the fit at ss_1v08_0c completes.

Fix
---
The whole-converter decks now take steps of at most 4 ns (results below).
The model's delay is that of the circuit resolved
at 2 ns, so the figure needs transistor conversions that resolve the
decision too, for example time points while the comparator decides or a
smaller largest step in the conversion deck. The two runs at 2 ns took 162
and 184 s of CPU, and no run at 8 ns was made beside them to compare. The
model then needs Iref's on and off steps apart, measured as the conversion
makes them (Iref moving from one capacitor to the other as a pulse ends),
which the parameter set has no key for, and the cause of the VT error, to
come within 1 LSB.

With the whole-converter decks at a largest step of 4 ns, and the fit's ramp
run at the same step, the accuracy bench on the extracted core gave the codes
in the following table (signoff sim of 2026-12-21, trim code 16 at both
corners). model_error_lsb was 2 at both, within the row's 2 LSB but not
within 1 LSB.

========== ================ =========== ================ ===========
input      tt_1v20_27c      model       ff_1v32_70c      model
           transistor                   transistor
========== ================ =========== ================ ===========
10 nA      21               20          21               20
125 nA     255              256         255              256
250 nA     511              512         511              512
375 nA     767              769         766              768
480 nA     982              984         981              983
========== ================ =========== ================ ===========

The model reads 1 LSB low at 10 nA and up to 2 LSB high at 375 and 480 nA,
of which the X2 term above may be a part. ss_1v08_0c was not run again at
4 ns.
