# Timing margin read from one error-rate function

## Symptom

The model's timing margin row and its bathtub plot disagreed. On sample model_b at ss_m20c the row read 0.0002 UI, while the bathtub drawn from the same pulses put the sampling phase at an estimated 1.5e-19 and 0.073 UI inside its 1e-12 crossing.

## Cause

Both were wrong in opposite directions. The row took Q times the noise off the opening in volts, found where that opening closed, and then took Q times the random jitter off in time. Two independent 7-sigma events in a row make a 14-sigma event, so the row was far too pessimistic. The bathtub combined noise and jitter properly but left out half the slicer band, so it was optimistic.

## Fix

The model now has one function for the estimated error rate of a slicer at every phase (`Link.error_rate`, built on `model.budget.error_rate`). At each phase the opening is the far eye less the own echo, crosstalk and the trained offset, all at their worst, less half the slicer band. The Gaussian noise turns that opening into a rate, and the rate is convolved with the Gaussian clock jitter (0.4 ps rms). The jitter kernel reaches 10 sigma, because cutting it at 6 sigma drops more weight than the 1e-12 that we read.

A deterministic term is added only where the sampling instants and the threshold do not already hold it. The delays of ck0 and ck180 at the trained code, ck180's duty-cycle error included, set the sampling instants, and the trained offset sets the threshold, so none of them is taken off again. Half the slicer band is a shift in volts. The deskew table is simulated at codes 0, 64 and 127 and interpolated in between, so at any other code the rate takes the worse of the phases half a step either side. That term drops out at a simulated code.

The timing margin is the distance from the sampling phase to the function's 1e-12 crossing on the nearer side, interpolated on the log of the rate. A sampling phase whose rate already exceeds 1e-12 gives a negative margin (the distance to the nearest phase that meets it), and a rate above 1e-12 at every phase gives half a UI short. `benches/plot_bathtub.py` plots the same function and draws the printed margin as a bar at 1e-12 either side of each sampling phase. Eye height, width, centre, echo, crosstalk and the voltage margin are unchanged.

For a linear edge of slope s, noise σn and jitter σj, the 1e-12 point now lies Q·sqrt(σn² + (s·σj)²)/s inside the zero crossing, where the old row put it at Q·σn/s + Q·σj.

## Results

Both readings below come from the same pulse files and trained codes, so only the margin arithmetic differs. The new figures are the bench's own printout, and the old ones are the model of commit 7d2c5cb applied to the same run folders.

| Corner | Sample | Codes (trim0, trim1, rep_str, rep_slew, dsk) | Old (UI) | New (UI) |
|---|---|---|---|---|
| ss_m20c | lane | -15, -6, 15, 1, 50 | 0.125 | 0.154 |
| ss_m20c | model_a | -2, 1, 15, 1, 49 | 0.076 | 0.106 |
| ss_m20c | model_b | 2, -2, 15, 1, 49 | 0.0002 | 0.032 |
| ss_m20c | model_c | -8, 1, 15, 1, 50 | 0.119 | 0.148 |
| ss_m20c | model_d | 1, 0, 15, 1, 50 | 0.112 | 0.141 |
| ss_m20c | lane, wire loads doubled | -17, -7, 15, 1, 48 | 0.032 | 0.063 |
| tt_25c | lane | -13, -6, 16, 1, 66 | 0.255 | 0.279 |
| tt_25c | model_a | -2, 0, 16, 1, 66 | 0.233 | 0.259 |
| tt_25c | model_b | 2, -1, 16, 1, 66 | 0.239 | 0.265 |
| tt_25c | model_c | -6, 0, 16, 1, 66 | 0.242 | 0.268 |
| tt_25c | model_d | -2, -1, 16, 1, 66 | 0.259 | 0.283 |
| tt_25c | lane, wire loads doubled | -14, -5, 16, 2, 65 | 0.162 | 0.190 |

The worst of five samples is now 0.032 UI at ss_m20c (model_b) and 0.259 UI at tt_25c (model_a). The row still fails at ss_m20c, and the cause is still the one in the note "Timing margin at ss_m20c once the model carries the far level". Each deskew code here is interpolated, which costs 0.69 to 0.72 ps of the margin. The voltage margins did not move (1.26 mV for model_b at ss_m20c, 22.5 mV for model_a at tt_25c).

The runs were `signoff sim signoff/niaplex.toml model --corner ss_m20c` (run folder build/signoff/niaplex.sim.model/spec/model) and `signoff sim signoff/niaplex.toml model --corner tt_25c --out build/runs/new_tt_25c`, both on commit 234a730. They took 15.7 and 16.6 CPU minutes, each with both wire scales and the one-sample run. The lane's sample alone at tt_25c (`signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1 --out build/runs/new_tt_25c_lane`, 5.4 CPU minutes) printed 0.279 UI for timing_margin_lane_sample, as in the full run. A run of the old model at ss_m20c (build/runs/old_ss_m20c, commit 7d2c5cb) printed 0.00019 UI and gave the same pulses and codes.

## Echo-lag share

The training searches the echo lag in four windows of eight lags (window g holds lags 8g to 8g + 7). Its trace logs one result row per window, in order, while the sequencer is in an echo step. The lane read only the rows logged in T_ECHO_DWELL and took the last one, which was the first window of the last search, so it printed 0.5 at every corner. It now reads the window that holds the held lag from the last search. It fails if that search is cut short or if the held lag's window did not score best. On the trainings of the two runs above, every sample held lag 9 (ss_m20c) or 10 to 11 (tt_25c) with all 128 decisions agreeing, where the old reading gave 0.5. The lane bench itself was not run.

## Other benches on the new function

We applied the planted replica fault (tests/faults/replica_load_unscaled_cap.patch) to a copy of commit 234a730 outside the worktree, ran `make netlist` and then `signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1 --out build/runs/fault_tt` (6.9 CPU minutes). The eye closed to -187 mV and timing_margin_lane_sample read -0.5 UI against its 0.15 UI row, so the fault is still caught. The logic bench, which reads the margins in its reference case, still passed with 0 failures, 3 calibration-failure cases and 0 unknown outputs (`signoff sim signoff/niaplex.toml logic --corner tt_25c --out build/runs/new_logic_tt_25c`, commit 234a730, 3.7 CPU minutes).
