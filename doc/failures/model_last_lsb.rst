.. ----------------------------------------------------------------------------
.. model_last_lsb.rst  model against transistor codes, the last LSB
.. ----------------------------------------------------------------------------

Model misses the transistor codes by 3 LSB
==========================================

Symptom
-------
The accuracy bench at tt_1v20_27c on the schematic, with the model fitted to
the sequence that wakes the preamp a pedestal before VT and at the end of the
SIN pedestal before SREF, gave the codes in the following table
(2026-12-21). model_error_lsb was 3 against the specification's 2 LSB.

========== ========== ===== =========== ===========
input      transistor model model, VT   difference
                            bow table
========== ========== ===== =========== ===========
10 nA      21         20    20          -1
125 nA     254        256   256         +2
250 nA     511        512   512         +1
375 nA     771        768   768         -3
480 nA     985        984   983         -1
========== ========== ===== =========== ===========

The column "model, VT bow table" is the first run, whose bow cases charged
the held input asleep and woke the preamp a pedestal before the arm. The
other model column is the second run, whose bow cases replay SIN and SREF.
The transistor codes were equal in both runs.

Cause
-----
The transistor codes move with the simulator's largest time step. Each
conversion of the bench runs at the whole converter's largest step of 8 ns
with no time points while the comparator decides, and the latch's decision
is then resolved only to about one step. The SREF crossing-to-pulse delay of
the five conversions was 34.8, 25.8, 25.0, 34.6 and 28.3 ns (10 to 480 nA).
The fit's own ramp run shows the same spread. Its paced cases, with time
points every 2 ns while the comparator decides, gave 34.8 to 35.0 ns, and its
unpaced cases at 8 ns gave 26.1 to 34.4 ns. The model takes the paced delay.
The SREF delay enters the code once, so 9 ns short at 125 nA costs about
2 LSB, and the errors of the VT and X2 crossings are doubled by every
residue that follows.

The deck of the bench's conversion at 125 nA and at 375 nA, run again with a
largest step of 2 ns and nothing else changed (scratch runs, tt_1v20_27c,
schematic, trim code 16), gave codes 257 and 769 in place of 254 and 771,
with SREF delays of 34.9 and 34.8 ns. Against those codes the model is 1 LSB
low at both inputs. The other three inputs were not run again.

Three terms of the model were examined on the transistor runs, and none of
them is the missing LSB.

* A held input charged while the preamp is awake ends lower than one charged
  asleep (0.47 against 0.12 mV below its charge at 0.3 V, tt_1v20_27c,
  schematic). C1 takes most of its SIN charge awake, so the bow cases now
  replay SIN and SREF. The table changed by up to 0.16 mV and one code moved
  (983 to 984 at 480 nA). This is the bow term of design review entry 23.
* Iref takes about 0.1 mV from a capacitor as it enters and leaves as much as
  it leaves, and the conversion shows the two steps land apart after a latch
  pulse. Placing them apart in a scratch copy of the model moved no code at
  the five inputs.
* The latch pulse is 79.1 ns wide in the conversion and 65.6 ns in the fit's
  ramp run, where ARM stays high through the pulse. A scratch parameter file
  with 79.1 ns moved no code, because the width cancels with the roles
  alternated.

Fix
---
None in the model. Its delay is that of the circuit resolved at 2 ns, so the
1 LSB figure needs transistor conversions that resolve the decision too, for
example time points while the comparator decides or a smaller largest step in
the conversion deck. The two runs at 2 ns took 162 and 184 s of CPU, and no
run at 8 ns was made beside them to compare. The model_agreement row stays
missed at tt_1v20_27c until then.
