# Planted replica-load slip ends the training instead of failing the margin row

## Symptom

The planted fault replica_load_unscaled_cap (tests/faults/replica_load_unscaled_cap.patch: the replica load's node capacitor at the whole pad capacitance instead of an eighth of it) was run by signoff's faults check in the CI run on a clean clone. At every corner the model bench exited 1 with "training on the model failed (exit 1)", so timing_margin printed no value, and signoff counts a bench that stops as no catch. At tt_25c the near end reached phase 7 and failed its final check of zero errors over 1024 bits (build/signoff/niaplex/faults/replica_load_unscaled_cap/run/spec/model/tt_25c/model/train/train.log): with the slow replica the link does not carry data at any code the logic can find.

## Cause

The slip is found, but by the training rather than by the margin row. benches/chain.py treats every non-zero exit of tb/train_on_model.py as a failure of the stage, and it does not tell a training that ran and ended in FAIL (exit 1, codes printed) from one that could not run (exit 2). A model bench with no trained codes then has no margin to print.

## Fix

benches/chain.py now tells the two exits apart. A training that ran and ended in FAIL (exit 1, every code read back from the logic's registers, and the failed checks given) is a result: the model bench prints training_passed = 0 and the margins at the codes that the logic left, and exits 0. A training that could not run (exit 2, a crash, a time-out, or output without all five codes) still stops the bench. The project row training_passed (min 1) holds every corner's training to LOCK, so a failed training can't pass behind a margin that happens to be met.

With the slip planted (a copy of the tree with the patch applied and the netlists rebuilt, model stage at tt_25c outside signoff, /tmp/fault_rep/run), the near end failed its final check in phase 7 at codes -24, -14, 17, 3, 66, and the model bench printed timing_margin_ui = -0.542, eye_height_mv = -156 and training_passed = 0: the own echo left after the hybrid grows to 146 mV, against 14 mV on the clean circuit, and shuts the eye at every code. The model's own best codes (chain.reference_codes) give the same -0.542 UI.

## Still not caught in the CI run

In the CI run on a clean clone of commit 1c6a61a, which carries this fix (/tmp/ci on the machine that made it, 4053 s), the slip failed the row at tt_25c and ff_m20c (timing_margin_ui = -0.542 UI both, training_passed = 0), but at ss_105c and ss_m20c the model bench stopped in the block decks: "rep_str24_slew1 pulse has not settled: tail 6.56 mV against peak 53.93 mV" (ss_105c) and 5.66 against 52.45 mV (ss_m20c), build/signoff/niaplex/faults/replica_load_unscaled_cap/run/spec/model/CORNER/command.log. With ten times the replica's node capacitance its residual lasts longer than the 6 UI that the own-pulse decks keep after each edge, and the stored pulses end 8 UI after the cursor. signoff judges the row as an error when any corner gives no value, so it counts no catch, and the fault stands on the pending list again.

The fix is in the block decks, not in the fault: the own-pulse decks should lengthen their window, and the pulse file its stored span, until the residual has died away, up to a fixed count of tries, so that a slow replica is measured instead of refused. That changes the pulse file's format and the model's grid, and it is not built yet.
