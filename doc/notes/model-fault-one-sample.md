# Replica fault judged on the lane's sample alone

## Symptom

The planted replica fault (tests/faults/replica_load_unscaled_cap.patch) was judged on the project row timing_margin_met_corners, so it reran the whole five-sample model bench at tt_25c, ss_105c and ff_m20c, about 40 to 52 CPU minutes of a CI that must fit in 240 with its faults.

## Change

The project row timing_margin_lane_sample holds model.timing_margin_ui to at least 0.15 UI on the lane's mismatch sample alone, with `at = { model_samples = 1 }`, at the three corners where that sample meets the locked row. The fault now names this row. timing_margin_met_corners stays as it was and still judges the worst of the five samples at the same corners.

signoff hands the count to the bench as SIGNOFF_MODEL_SAMPLES (`1` from the row, `1.0` from `--at model_samples=1`) and puts a `.param model_samples` line in its header, which no deck reads. benches/lane.py takes 1 for the lane's sample alone and 5 for all of them. Any other value stops the bench with `model_samples must be 1 or 5`, and without the variable all five run. With wire_scale other than 1 the lane's sample runs alone, as before. Outside signoff, `--samples 1` does the same.

The one-sample bench no longer simulates model_a to model_d, so it judges the lane's sample and nothing else. The five-sample bench still runs in full for every other model row. The row adds a one-sample point to the sign-off at three corners, about 145 to 160 CPU s each by bench_cpu_s.

The lane's sample at ss_m20c gives 0.125 UI (build/runs/model1_ss_m20c), which is below the row, as the pending list says of the five-sample bench. That corner is left out of the row for that reason.

| Corner | Lane's sample, one-sample bench (UI) | Codes (trim0, trim1, rep_str, rep_slew, dsk) | bench_cpu_s |
|---|---|---|---|
| tt_25c | 0.254 | -13, -6, 16, 1, 66 | 158.1 |
| ss_105c | 0.195 | -16, -6, 15, 1, 46 | 145.0 |
| ff_m20c | 0.253 | -10, -5, 18, 1, 74 | 159.1 |
| ss_m20c | 0.125 | -15, -6, 15, 1, 50 | 152.5 |

## Same codes and figures at tt_25c

The one-sample and five-sample benches ran side by side at tt_25c on the tree of commit 604fa6c, both held to three cores with `taskset -c 0-2`. Every figure and code that the one-sample run prints equals the lane sample's entry in the five-sample run (sample_lane_*), and the lane sample's pulses.json is the same in both apart from its runs section. The unprefixed figures of the five-sample run differ only where they are the worst of the samples (model_b at 0.204 UI).

| Figure | Five samples, lane's entry | One sample |
|---|---|---|
| timing_margin_ui | 0.254474 | 0.254474 |
| timing margin ck0, ck180 (UI) | 0.254474, 0.28393 | 0.254474, 0.28393 |
| voltage_margin_mv | 27.2714 | 27.2714 |
| eye_height_mv | 98.9733 | 98.9733 |
| eye_width_ui | 0.79001 | 0.79001 |
| training_passed, training_time_us | 1, 3.507 | 1, 3.507 |
| codes | -13, -6, 16, 1, 66 | -13, -6, 16, 1, 66 |
| bench_cpu_s | 568.3 (samples = 5) | 158.1 (samples = 1) |
| bench_wall_s | 590.6 | 410.3 |

The wall times are those of five bench points sharing three cores. Both commands also ran the doubled-wire point. The five-sample command also ran the row's own one-sample point (build/runs/model5_tt/spec/model/tt_25c_model_samples_1), which printed the same figures again at 158.0 CPU s.

## The fault

The patch was applied to a throw-away worktree of commit 604fa6c and the cells were netlisted again. The one-sample bench there at tt_25c printed timing_margin_ui = -0.542 UI (voltage margin -122.5 mV, eye height -189.1 mV, echo 161.1 mV), so timing_margin_lane_sample fails. The training ended in LOCK at rep_str 20. The bench took 155.7 CPU s by bench_cpu_s and 202 s of wall time. The doubled-wire point of the same command took another 184.9 CPU s, of which 30.6 s went to the copy's own Verilator build. ss_105c and ff_m20c were not run on the fault, and neither was signoff's faults check.

## Runs

| Run | Command | Folder |
|---|---|---|
| five samples, tt_25c | `signoff sim signoff/niaplex.toml model --corner tt_25c --out build/runs/model5_tt` | build/runs/model5_tt |
| one sample, tt_25c | `signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1 --out build/runs/model1_tt` | build/runs/model1_tt |
| one sample, other corners | the same with `--corner CORNER --out build/runs/model1_CORNER` | build/runs/model1_ss_105c, model1_ff_m20c, model1_ss_m20c |
| fault, one sample, tt_25c | in the patched worktree, `signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1 --out build/runs/fault_model1_tt` | copied to build/runs/fault_model1_tt, with the applied patch |

## In CI

In the CI run of commit da63d2a the fault was caught at all three corners of the row, with the lane sample's timing margin at −0.542, −0.543 and −0.542 UI, in 11.9 CPU minutes (3.0 to 5.0 a corner on the loaded machine), and the one-sample points of the benches stage took 2.8 to 3.1 CPU minutes each. The fault moves every corner by the same amount, so the row now holds tt_25c alone. The five-sample row timing_margin_met_corners still holds tt_25c, ss_105c and ff_m20c, so no corner goes unguarded.
