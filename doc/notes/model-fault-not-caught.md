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

## Second fix: the own-pulse window grows until the residual has died

The fix is in the block decks, not in the fault. benches/characterise.py now runs each own-pulse case first with a 6-UI window. A case whose response has not died by the end of it (the settling test, or the falling step not yet at minus the rising one) runs again with 12 UI, then with 24 UI, and only a case still unsettled after the third deck stops the bench. The ones that follow the isolated one move out with the window, so they never fall inside it. Every stored pulse, far and neighbour ones too, is zero-padded to the longest window used. The pulse file names that span (post_ui) and each case's window (own_window_ui), and the model reads pulses of any length on the same grid. The drawn circuit settles within 6 UI at every corner, so its decks and pulse files are as before apart from the two new fields. Unit tests in tests/test_characterise.py cover a response with a 250 ps time constant: it is refused at 6 UI and kept whole at 12, and its tail is still 19 % of the peak 6 UI after the one. They also check that the deck's ones come after the window and that padding never cuts a pulse.

With the slip planted (a copy of the tree with the patch applied and the netlists rebuilt, `signoff sim signoff/niaplex.toml model --corner ss_105c` in /tmp/fault_rep2), rep_str24_slew1 was refused at 6 UI (tail 6.56 mV against 53.93 mV) and kept at 12 UI. The training ended in FAIL, and the bench printed timing_margin_ui = -0.543 and training_passed = 0, so the row fails on a number at ss_105c. The block decks took 167 s of CPU there, 16 s of it in the second deck.

In the CI run on a clean clone of commit cc16bad (4269 s, SIGNOFF OPEN), which carries this fix, the slip failed the timing margin row at all four corners (-0.542 UI at tt_25c, -0.543 at ss_105c, -0.542 at ss_m20c and ff_m20c, training_passed = 0 at each), and signoff counted the fault as caught.
