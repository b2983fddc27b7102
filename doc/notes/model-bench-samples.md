# Model rows met on one mismatch sample

## Symptom

The model bench characterised the blocks on the lane's mismatch sample alone, so every model row was judged on one draw of the hybrid pair, the slicers and the SR latches. Lane runs on other samples and bit patterns showed model timing margins of 0.08 to 0.12 UI at tt_25c and -0.54 UI at ss_m20c, where the bench on the lane's sample had met the 0.15 UI row.

## Fix

The model bench now runs its stage on the lane's sample and on four more named samples (model_a to model_d, drawn by benches/mismatch.py as the lane's is). It prints the worst of each main figure under its own name: the lowest timing and voltage margins (both slicers), eye height, eye width and training_passed, and the highest training time. The training time is left out, with the reason on stderr, when a training ends in FAIL, so its row is not measured rather than met. A sample that lacks a figure, or a stage that stops, fails the bench. Each sample's main figures and codes are printed as well, as sample_SEED_NAME, and the other figures (codes, echo, crosstalk and so on) are the lane sample's, because the lane's transistors carry that sample. The lane bench keeps its own sample.

Every block deck carries the sample, on the hybrid pair, on the slicers and latches under test or on the slicers and latches that load rxp, rxn and the clock. Between the lane's sample and model_a at tt_25c the far pulse peak moved from 100.0 to 96.2 mV, the echo by up to 6.8 mV, the silent level by 0.7 mV and the trip points by up to 30 mV, so each sample runs those decks again. The deskew delays moved by 0.02 ps at most, so the four further samples take the deskew decks from the lane sample's pulse file, and the transmitter deck, which times the own bits at dq, is shared as well. The lane sample's decks run first, and then the other samples two at a time, each training as soon as its decks are done.

With the wire loads doubled (signoff rows with `at = { wire_scale = 2.0 }`), the bench keeps the lane's sample alone, so that the extra corner runs cost one stage each. That run at tt_25c printed samples = 1, a timing margin of 0.238 UI, a voltage margin of 26.2 mV and a 115.7 mV eye, with the training in LOCK at slew 2 (build/runs/model_w2_tt). It ran outside signoff with one deck at a time, so the signoff rows at wire_scale 2 were not run.

## Result

At tt_25c (`signoff sim signoff/niaplex.toml model --corner tt_25c`, run folder build/after/build/signoff/niaplex.sim.model/spec/model/tt_25c on a copy of commit 1ad05f1, whose extra samples' decks sit in model_model_a to model_model_d, named model_a to model_d since):

| Sample | Timing margin (UI) | Voltage margin (mV) | Eye height (mV) | Codes (trim0, trim1, rep_str, rep_slew, dsk) |
|---|---|---|---|---|
| lane | 0.329 | 44.9 | 125.9 | -24, -14, 16, 1, 66 |
| model_a | 0.314 | 43.0 | 121.2 | -9, -10, 16, 1, 65 |
| model_b | 0.325 | 41.7 | 117.5 | -2, -4, 16, 1, 66 |
| model_c | 0.311 | 43.6 | 124.9 | -13, -5, 16, 1, 65 |
| model_d | 0.330 | 44.8 | 123.9 | -13, -8, 16, 1, 66 |
| worst | 0.311 | 41.7 | 117.5 | |

Every training ended in LOCK in 3.46 to 3.47 µs. Those trainings ran the slew search of commit 1ad05f1, whose sweep kept the firmest count either way; the bench was not run again on the present search (commit 0f4d977).

## Run time

| Bench at tt_25c | CPU | Wall |
|---|---|---|
| Before: the lane's sample as drawn, then again with doubled wires (commit c4858e7, build/before) | 12.3 min (6.0 and 6.3) | 12.8 min |
| After: five samples as drawn (build/after) | 24.9 min | 19.9 min |
| After: the lane's sample with doubled wires, a run of its own (`python3 benches/lane.py --stage model --corner tt_25c --wire-scale 2 --workers 1 --out build/runs/model_w2_tt`, commit 0f4d977) | 5.2 min | 5.2 min |

Both were run while the machine carried a load average of about 16 on its 8 cores. The aim of about 12 CPU minutes a corner with five samples is not met. The block decks of one sample took 279 to 295 CPU s and its training about 60 s, and only the transmitter deck (about 2 CPU minutes) is shared. The deskew deck is the one deck that the sample hardly moves (0.02 ps), and it takes about a fifth of a sample's decks, but its slicer loads carry the sample and it is run again.

## Planted fault

The replica-load fault (tests/faults/replica_load_unscaled_cap.patch) now reruns only the bench as drawn. On a copy of commit 0ad4293 with the patch applied and the cells netlisted again, the bench at tt_25c (`signoff sim signoff/niaplex.toml model --corner tt_25c --at wire_scale=1`, build/faultcopy/build/signoff/niaplex.sim.model/spec/model/tt_25c_wire_scale_1.0) ended every sample's training in FAIL at slew 3 and printed a timing margin of -0.542 UI, so the 0.15 UI row fails. It took 26.0 CPU minutes and 17.4 minutes of wall time. The other corners were not run.

## Sharing decks between samples

The plan lets each further sample rerun only the decks that it changes. Three ways were run at tt_25c, each with `signoff sim signoff/niaplex.toml model --corner tt_25c --at wire_scale=1 --out build/runs/NAME` on a loaded machine, and compared with the model bench of the CI run of commit 95553ab, which ran every deck for every sample.

| Shared with the lane sample | Largest change of a sample's figures | Codes | Run |
|---|---|---|---|
| every deck but the trip and far decks | timing margin 0.008 UI, voltage margin 2.0 mV, eye height 4.9 mV (model_d) | same | build/runs/shared_tt |
| the deskew and noise decks | timing margin 0.0012 UI, voltage margin 0.31 mV | same | build/runs/share2_tt |
| the deskew decks | timing margin 0.0003 UI, voltage margin and eye height unchanged | same | build/runs/share3_tt |

The first moves the figures because the echo and replica pulses carry the pair's gain mismatch, and the second because the pair's mismatch moves its noise. Only the deskew decks are shared. They took about a fifth of a further sample's deck time (63 to 86 s of 295 to 400 s in the CI run), and the noise deck is only 2 to 5 s. The bench at tt_25c took 6.4 minutes of wall time with four workers (build/runs/share3_tt).

Besides the deskew decks and the transmitter deck, no further deck is worth sharing. The trip, far, own-pulse and noise decks all hold the sample's alter lines, on the pair and its tail devices or on the slicers and latches that load rxp and rxn, so they change with the sample. The idle operating point that sets the trip decks' input common mode (benches/idle_offset.py) is the same for every sample, but only because it carries no mismatch at all. It took 0.45 CPU s at tt_25c (`ngspice -b run.sp` on a copy of build/runs/model5_tt/spec/model/tt_25c/model/blocks/idle/hybrid), so it still runs for each sample.
