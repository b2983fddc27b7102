# Planted replica-load slip ends the training instead of failing the margin row

## Symptom

The planted fault replica_load_unscaled_cap (tests/faults/replica_load_unscaled_cap.patch: the replica load's node capacitor at the whole pad capacitance instead of an eighth of it) was run by signoff's faults check in the CI run on a clean clone. At every corner the model bench exited 1 with "training on the model failed (exit 1)", so timing_margin printed no value, and signoff counts a bench that stops as no catch. At tt_25c the near end reached phase 7 and failed its final check of zero errors over 1024 bits (build/signoff/niaplex/faults/replica_load_unscaled_cap/run/spec/model/tt_25c/model/train/train.log): with the slow replica the link does not carry data at any code the logic can find.

## Cause

The slip is found, but by the training rather than by the margin row. benches/chain.py treats every non-zero exit of tb/train_on_model.py as a failure of the stage, and it does not tell a training that ran and ended in FAIL (exit 1, codes printed) from one that could not run (exit 2). A model bench with no trained codes then has no margin to print.

## Fix

Not made yet. The model stage should report a training that ended in FAIL as a figure of its own and still print the margins that decide the row, for example the model's margin at its own best codes beside training_failed = 1, so that the row fails on a number and a stopped simulation stays an error. Until then the fault stands on the pending list as not caught.
