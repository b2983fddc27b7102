# Model against transistors at ff_m20c after the latch, offset and serialiser changes

## Symptom

In the CI run of commit 95553ab the lane at ff_m20c gave a 162.7 mV eye at the slicer input where the model gave 205.0 mV for the same bits, 26.0 % apart against the 20 % row (build/signoff/niaplex/spec/lane/ff_m20c of that run). In the CI run of cc16bad the same corner gave 189 mV against 213 mV (12.6 %). The other corners stayed within the row: 2.7 % at tt_25c, 14.7 % at ss_105c and 12.3 % at ss_m20c.

## What was measured

The transistors' slicer input at the 266 sampling instants of the eye was compared with the model's for the same far, own and neighbour bits, by a script outside the project that calls the lane's own figures_of_main_run and model_figures on the run's lane.dat and pulse file. The transistors sit 9.4 mV nearer zero than the model on the ones and 8.3 mV on the zeros, on both slicers alike, and the difference has 13.5 mV rms at ff_m20c against 4.3 mV at tt_25c. 64 of the 266 samples differ by more than 15 mV.

The difference follows the hybrid's output common mode at the sampling instant. At ff_m20c that common mode moves from 548 to 645 mV with the data (578 to 607 mV at tt_25c), and the samples at the top of that range, where the pair carries the least current, are up to 35 mV smaller in the transistors than in the model. A fit of the difference to the model's value times a gain that is linear and quadratic in the output common mode leaves 5.4 mV rms (from 13.5), and the corrected model's eye is 168.8 mV against the transistors' 162.7 mV (3.7 %). The same fit at tt_25c changes the model's eye from 170.1 to 165.1 mV against 165.6 mV.

## Cause

The samples that fall short are the ones taken just after an own transition. An own edge moves the pad and the replica together, and the hybrid's output common mode spikes by 30 to 50 mV at each one, so the samples at the top of the common-mode range are those within one bit of an own edge. In the kick5_ff run below (the CI run's codes, with the neutralising devices of the first attempt, and an eye within 0.2 mV of the CI run's) the 15 % of samples with the highest common mode all lay 46 to 52 ps after a dq edge, and the half with the lowest common mode a median of 133 ps after one. Taking the 20 % of highest common mode as fresh own edges, the transistors sit 26.1 mV (21.6 %) nearer zero than the model there and 4.5 mV (4.0 %) elsewhere. Without those samples the eyes are 197.7 mV and 211.0 mV (6.3 % apart).

The model does carry the own edge's response, from decks that run with the far end silent. What it lacks is the product of the own edge and the far signal: while the common mode spikes, the pair's tails and sources move, and the far signal is amplified less. At tt_25c the run's echo phase put the own edges 15 ps after the sampling instants, where they do not reach the samples, so the same term is present there and unseen.

The model's own deck shows the product directly. The CI run's own deck at ff_m20c (rep_str 16, slew 1) was run again three times with the far bench driver held at 0, 0.3675 and 0.735 V instead of mid-rail only (copies of the deck in /tmp, outside the project). The own step's residual at the slicer input settled at +7.5 mV with the far end at mid-rail and at −8.3 mV with it high, and right after the edge the two differ by up to 27 mV (8.5 mV rms over the deck). With the far end low they differ by up to 26.5 mV at the edge and settle together (3.0 mV rms). An own edge moves the pad and the replica together by about half the own swing, and the pair, unbalanced by the far signal, turns part of that common-mode step into a differential one.

The hybrid's DC transfer does not explain the common-mode excursions. A DC sweep of the hybrid alone at ff_m20c (pad and replica together from 0 to 0.735 V, then the pad swept against the replica held at 0.21, 0.37 and 0.53 V, outside the project in /tmp) kept both split tails at 203 to 206 µA and the output common mode between 602 and 630 mV. The same sweep shows a static compression that the model's superposition also misses: the gain from the pad to the output falls from 0.86 at zero difference to 0.81 at ±0.1 V and 0.65 at ±0.2 V of pad-to-replica difference at ff_m20c, and from 0.71 to 0.67 and 0.54 at tt_25c. That part is alike at both corners and fits the model's 4 % error away from the own edges.

## Attempts

| Attempt | Figure | Run |
|---|---|---|
| Kickback: the StrongARM's integration nodes couple back into rxp and rxn at the clock edge, and the model's decks hold the slicers in reset (finding 31). Two cross-coupled neutralising devices of 5 fins (gate on rxp, drain and source on xn, and the mirror) added to the StrongARM's netlist, lane at ff_m20c at the codes of the CI run | transistors' eye 162.8 mV (from 162.7), model 205.0 mV, 26 % | /work/wt/kick/build/runs/kick5_ff, `python3 benches/lane.py --corner ff_m20c --codes=-10,-5,18,1,74 --no-model` on a netlist edited by hand, not committed |
| The same with 10-fin neutralising devices | 163.0 mV, 26 % | /work/wt/kick10/build/runs/kick10_ff, the same command |
| Common-mode-dependent gain fitted offline to the CI run's samples (analysis only, no model change) | model 168.8 mV against 162.7 mV, 3.7 % | the CI run of 95553ab |

Kickback is not the cause, because cancelling the drain coupling left the eye where it was.

| Own decks of the base replica code (rep_str 16, slew 1) run again with the far bench driver held at vdd and at 0, and the model taking the own pulse and edge term as r0 + f·r1 + f²·r2 of the far level f at the sample (f is the far signal at the slicer input over its level for a run of ones) | at ff_m20c the model's eye for the run's bits is 175.7 mV against 162.7 mV, 8.0 % (205.0 mV, 26.0 %, without the term, same pulse file); 3.2 %, 8.2 % and 2.3 % at tt_25c, ss_105c and ss_m20c against 2.7 %, 14.7 % and 12.3 % | the lanes of commit 6252ac2 at each corner (`python3 benches/lane.py --corner CORNER --out build/runs/lane_CORNER_base`, the transistors and their trained codes), against pulse files made with the term (`python3 benches/characterise.py --corner CORNER --workers 2 --out build/runs/char_CORNER`), compared by a script outside the project that calls the lane's figures_of_main_run and model_figures |

The two extra decks cost about 11 CPU s each at ff_m20c (build/runs/char_ff), against 130 s for all the decks of a sample.

## Fix

The own response is now a function of the far level. The two decks above are part of every sample's block decks (FAR_LEVELS in benches/characterise.py, pulse file format 3), and the model (model/link.py) takes f at each instant of a run in eye_for_bits, at each decision in the stream that the trainings use, and, in the peak-distortion eye, at the inner edge of the far eye for the upper rail and at minus that for the lower rail. The replica code's own slope and every other slew still come from the decks with the far end silent, so the term is taken as the same at every replica code. The codes that the logic trains to did not move at any corner, and the logic bench gives the same figures (failures 0, 3 calibration-failure cases, 2631 training cycles, `signoff sim signoff/niaplex.toml logic --corner tt_25c --out build/runs/logic_far` on commit 85fc649).

The term was missing from the margins too, and it costs them dearly at the slow, cold corner. That is a design failure of its own, kept in doc/notes/model-far-level.md.
