# Characterisation time of the link model

The block decks of benches/characterise.py run at every corner of the model bench, the lane bench, the logic bench and a planted fault, about 15 times in a full CI run. They took 305 CPU s at tt_25c on an otherwise quiet share of the machine and up to 400 s under load. The six own-pulse decks at 1 ps steps took 60 % of it and the deskew deck most of the rest. The decks now take 167 CPU s under the same conditions.

## What changed

| Decks | Before | After | What moved, against the decks before |
|---|---|---|---|
| Own pulses (6) | 1 ps step limit, 2.66 ns each | 2 ps, 1.93 ns | worst echo 0.1 to 0.5 mV |
| Deskew table (1) | codes 0, 32, 64, 96, 127, six periods each | codes 0, 64 and 127, five periods each | delays at codes between within 0.7 ps |
| Far and crosstalk pulses (1) | 2 ps | 3 ps | far pulse 0.3 mV, crosstalk sums 0.2 mV |
| Slicer trips (2) | 2 ps | 8 ps coarse, 4 ps fine | one or two trip points of six by half a ramp step (0.6 to 0.8 mV) |
| Noise (1) | unchanged | unchanged | none |

The own responses fall below 0.2 mV within 6 UI, so each own deck now keeps 6 UI after the isolated one and after the rise to ones rather than 8 and 12, and the stored pulses are zero beyond. The deskew line is binary weighted and its delay is close to linear in the code (codes 32 and 96 lay within 0.9 ps of the lines through 0, 64 and 127 at tt_25c and within 0.7 ps at ss_105c), so three codes are enough for the model's interpolation. A 64-code jump makes the edges already inside the line arrive late by a share of the change, about a fifth of a period at tt_25c, so the running-clock test now allows gaps within 35 % of a period rather than 15 %. A stopped or dying clock still fails it, because it loses whole pulses.

The last serialiser latch can come out of the operating point holding a one. The dq fall at the first ck6 edge then leaves a tail at the slicer input, 0.6 mV after 0.25 ns and below 0.05 mV after 0.4 ns, and a baseline taken inside it offsets the edge term by 0.2 mV at every lag. The own decks therefore start ck6 at 10 ps, and the baseline, 2 to 3 UI before the isolated one in the fourth ck6 cycle, begins 0.37 ns after the fall. We first forced the latches low with .ic instead: that removed the tail but cost 5 CPU s of operating point per deck and moved the worst echo by 0.5 mV, because the pulse then follows no earlier transition (build/runs/model2/exp/ic_c3).

## Result

CPU seconds at tt_25c, with the decks before and after run side by side on one worker each, so that both saw the same load (build/runs/model2/pair2_base_tt and pair2_new_tt):

| Decks | Before | After |
|---|---|---|
| Own pulses (6) | 181 | 87 |
| Deskew table | 55 | 37 |
| Slicer trips (2) | 46 | 25 |
| Far and crosstalk pulses | 22 | 16 |
| Noise | 2 | 2 |
| Total | 305 | 167 |

The same time moves by a fifth or more with the load on the machine: with two workers and other jobs running, the totals were 384 and 217 s at tt_25c and 381 and 205 s at ss_105c. The model's figures moved as follows:

| | tt_25c before | tt_25c after | ss_105c before | ss_105c after |
|---|---|---|---|---|
| Eye height, bundle phases (mV) | 40.7 | 40.0 | 36.6 | 36.7 |
| Eye height, independent phases (mV) | 35.8 | 35.3 | 33.7 | 34.0 |
| Worst echo (mV) | 48.9 | 49.2 | 36.6 | 36.5 |
| Crosstalk, bundle phases (mV) | 26.7 | 26.7 | 19.8 | 20.0 |
| Crosstalk, independent phases (mV) | 29.0 | 28.8 | 21.2 | 21.1 |
| Voltage margin, bundle phases (mV) | -31.1 | -31.6 | -20.5 | -20.3 |
| Timing margin (UI) | -0.542 | -0.542 | -0.543 | -0.543 |

On the netlists after the replica's rising edge was reworked, at the codes that the logic trained (-24, -15, 16, 1, 65), the pair at tt_25c took 343 and 174 CPU s (build/runs/model2/pair3_base_tt and pair3_new_tt). The eye went from 124.8 to 124.1 mV with the bundle phases and from 107.7 to 107.4 mV with independent ones, the worst echo from 12.9 to 13.1 mV, the crosstalk from 21.6 to 21.5 mV, the voltage margin from 43.6 to 43.5 mV, and the timing margin stayed at 0.309 UI.

The figures in the table above are at the codes that chain.reference_codes finds on the pulses from before (tt_25c: -24, -14, 18, 3, 71; ss_105c: -25, -14, 16, 3, 106), from build/runs/model2/base_tt, base_ss, new_tt and new_ss, all on one copy of the netlists from before the replica's rising edge was reworked. Fewer own decks by superposition was not tried: the residual is the difference of the pad and replica paths through the hybrid at full swing, and the slew code does not act linearly on it (the worst echo at rep_str 8 runs 104, 68, 61 and 56 mV over slews 0 to 3 at tt_25c).
