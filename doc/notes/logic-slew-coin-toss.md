# Slew search took a coin toss between two codes

## Symptom

In lane runs at all four corners with other mismatch samples and bit patterns than the lane's own, the training on the model picked slew 3 at tt_25c and slew 0 at ss_m20c. There the model's timing margin fell to 0.08 to 0.12 UI and to -0.54 UI, and rejection at ss_m20c fell to 12.9 dB. In the CI run of cc16bad the training picked slew 2 at tt_25c, where the model's best is 1, and the lane on those codes gave 21.8 dB of rejection against 28.7 dB at slew 1 (see the note "Replica slew range against the main driver").

## Cause

The model's residual at the slicer input, 2 to 9 UI after an isolated rising and falling own edge at rep_str 16 (pulse file of the model bench at tt_25c, build/runs/slew_residual/pulses_tt.json), shows three things.

| Slew | Rising edge, 49 ps | Rising edge, 61 ps | Falling edge, 61 ps |
|---|---|---|---|
| 0 | +6.5 mV | +90.6 mV | +35.2 mV |
| 1 | -7.0 mV | +10.5 mV | +10.0 mV |
| 2 | -24.6 mV | -20.3 mV | +15.5 mV |
| 3 | -37.1 mV | -32.5 mV | +3.6 mV |

Times are from the start of the own bit, and a positive figure means the pad leads the replica (the replica is too slow). The falling residual reads too slow at every code, because the slew code moves mostly the replica's rising edge. The search counted both directions, so from slew 1 to 2, where the rising residual turns and the falling one does not, the count sat near one half.

Counting the rising edges alone left two more faults. The sweep that picks the sampling phase ran at the default slew 1, where the rising residual is a doublet of a few millivolts. There the largest correlation could fall on the tail of the settled residual, which reads too slow at every code (+2.7 mV on average over the two dithered strengths, 133 ps after the edge at slew 3), and the search then ran to code 3. That is the far end of case normal_phase7 of the logic bench. And slew 1, the matched code, reads either way, so a search on the sign alone ends at 0 or at 1. Code 0 leaves 62.5 mV of worst-phase echo in the model against 12.1 mV at code 1 and 13.4 mV at code 2.

## Fix, first part

The slew search in train_meas counts rising edges only. The sweep runs at slew 0, where the rising edge term (about 90 mV) stands well above the tail, so the kept phase lies on the edge. The code search reads slew 2 first and walks toward the codes that read the other way, to the pair where the reading turns. Of the two it keeps the code whose count lies nearer one half, and the faster one on a tie. The logic bench now checks every locked end's slew against the model (the worst-phase echo at the trained slew must lie within 2 mV of the best code's).

## Runs

Logic bench cases normal_phase0 and normal_phase7 on the pulse file above (`python3 tb/logic_bench.py --pulses build/runs/slew_residual/pulses_tt.json --only normal_phase7,normal_phase0 --jobs 1 --out FOLDER`):

| Search | Folder | normal_phase0 near, far | normal_phase7 near, far |
|---|---|---|---|
| both edge directions (cc16bad) | build/signoff/niaplex.sim.model (CI, lane's phases) | 2 at the lane's phases | |
| rising edges only | build/runs/logic/rising_p7 | 0, 1 | 1, 3 |
| rising only, sweep at slew 0 | build/runs/logic/sweep0_p7 | 0, 0 | 1, 0 |
| rising only, sweep at slew 0, pair nearer a tie | build/runs/logic/search_p7 | 1, 1 | 1, 1 |

## Remaining case after the first part

With the own-pulse decks at rep_str 16 for every slew (see the note "Model's residual echo off at slews other than 1"), the model's worst-phase echo at tt_25c is 72.9, 3.8, 19.3 and 34.5 mV at slews 0 to 3, so a missed slew now costs enough to fail the final check. The whole logic bench on that model (`signoff sim signoff/niaplex.toml logic` on a copy of commit b22c61a, build/logiccopy/build/signoff/niaplex.sim.logic/spec/logic/tt_25c) gave 6 failed checks. The near end of normal_phase2 kept slew 2 and the far end of normal_phase5 slew 3, and the near ends of normal_phase3 and normal_phase4 kept slew 0 and failed the final check (cause check). Every other case passed, with 3 calibration-failure cases and no unknown output after reset.

The cause is the same as before, at other phases. At slew 0 the count reads too slow over a plateau of about 0.9 UI, from the rising edge into the tail of the settled residual, where every code reads too slow. The sweep keeps the first phase with the largest count, and that can lie in the tail (then the search runs up to code 3) or before the edge, where slew 0 reads too fast as well.

The nine arrival-phase cases were run again on the pulse file of that run with other searches (`python3 tb/logic_bench.py --pulses PULSES --only normal_phase0,...,normal_phase7,roles_swapped`):

| Search | Folder | Cases with a failed check |
|---|---|---|
| rising edges only, bit search on the sign, sweep at slew 1 (the first attempt) | build/runs/logic/var_v1 | 7 of 9: no lock in phases 0, 2, 4, 5 and 6, far slew 0 in phase 3 and 3 in phase 7 |
| rising only, pair nearer a tie, sweep at slew 1 | build/runs/logic/var_v3 | 8 of 9: no lock in phases 0, 2, 4 and 6, a slew off the best in 1, 3, 5 and 7 |
| rising only, pair nearer a tie, sweep at slew 0 | build/logiccopy | 4 of 9, as above |
| as above, the sweep keeping the phase with the most ones rather than the firmest count either way | build/runs/logic/var_v4 | 1 of 9: far slew 3 in phase 5 |

The last search is the one now in train_meas: a firm count of zeros at slew 0 lies before the edge, where the replica is ahead of the pad, so only ones are counted when the phase is picked. The phase can still land in the tail, as at the far end of normal_phase5. A search that picks its phase where slew 0 and slew 3 read apart, rather than where slew 0 reads most ones, should keep the phase on the edge. It needs a second sweep or a stored count per code and was not tried.

The whole logic bench on commit 0f4d977, which holds that search (`signoff sim signoff/niaplex.toml logic` on a copy, build/logiccopy2/build/signoff/niaplex.sim.logic/spec/logic/tt_25c), gave 1 failed check: the far end of normal_phase5 kept slew 3 (34.5 mV of worst-phase echo against 3.8 mV at slew 1). The other 19 cases passed, every other locked end kept slew 1, and the bench found 3 calibration-failure cases and no unknown output after reset. The logic_failures row was therefore still missed.

## Fix, second part

The sweep now reads every slew code at every phase, and the code is taken from readings summed over the whole edge term rather than from one phase. At each dsk step (0 to 64 in steps of 4) the four rising edges are read at slew 0, 3, 1 and 2, 8 words a code. An edge counts where codes 0 and 3 read at least half its edges apart, and each code's readings (2 × agree - count) are summed over the counted edges. The kept code is the one nearer zero of the first pair of codes whose sums differ in sign. The turn at one phase moves along the edge, between codes 0 and 1 early on it and between 1 and 2 later, so any search at one phase is a coin toss between two codes. Summed over the edge, the turn lies close to code 1 in every case run so far.

## Attempts, second part

All runs below used the pulse file of the whole logic bench on commit 0f4d977, copied to build/runs/slew2/pulses.json, with `python3 tb/logic_bench.py --pulses build/runs/slew2/pulses.json --only CASES --out FOLDER`. The nine cases are normal_phase0 to normal_phase7 and roles_swapped.

| Search | Folder | Result |
|---|---|---|
| sweep reads slew 0 and then slew 3 at each step, keeps the edge and phase where the two read furthest apart, then the search of the first part | build/runs/slew2/turn_v1 | 2 of 9 failed: far end of normal_phase5 and near end of roles_swapped kept slew 2 (19.3 mV against 3.8 mV) |
| sum of \|2 × agree - count\| over every phase and edge for each code, quietest code kept | build/runs/slew2/firm_v1_p5 (normal_phase5 only) | no code stood out at either end, so both kept the default with slew_flag set |
| signed sums over the edges where codes 0 and 3 read apart, sum nearest zero over all four codes, 4-word windows | build/runs/slew2/sum_v1 | 9 of 9 passed, slew 1 at every end, 2440 to 2811 word cycles |
| as above, first pair that turns and the one nearer zero, 8-word windows (now in the logic) | build/runs/slew2/pair_v2 | 9 of 9 passed, slew 1 at every end, 2631 to 2811 word cycles |

In the first attempt the difference between slew 0 and slew 3 stayed at 12 to 16 of about 32 edges over dsk 28 to 64 at one edge, so the phase kept was the top of a plateau picked by noise. At the phase it kept for the far end of normal_phase5 (dsk 64), the search read 17 of 32 ones at slew 2, a tie (debug run build/runs/slew2/dbg_p5).

The second attempt fails because the decisions give the sign of the residual and not its size. With little noise, a residual of a few millivolts reads as firmly as one of 70 mV, so the sums follow the phases where any residual shows rather than its size. At the far end of normal_phase5 they were 401, 393, 483 and 421 at codes 0 to 3, with code 2 the loudest. A run of all nine cases (build/runs/slew2/firm_v1) was spoiled by an edit of the sources during the run and is not counted.

In the third attempt the sums of codes 1 and 2 tied twice (-52 and -52 at the far end of normal_phase3, -56 and -56 at the near end of normal_phase5), where the tie went to the slower code. Code 2 lies beyond the turn between 0 and 1 there, so the last attempt compares only the pair that turns. It also reads 8 words a code instead of 4. The sums at the nine cases' 18 ends then were 183 to 316 at code 0, -117 to +25 at code 1, -204 to -293 at code 2 and -229 to -355 at code 3.

The last search adds 223 word cycles to the training of normal_phase0 (2631 against 2408) and 32 to normal_phase7 (2811 against 2779). Phase 2 ends when both ends are done, and at the later arrival phases the follower's deskew there takes longer than the leader's slew sweep.

The whole logic bench on commit 533f423, which holds the last search (`signoff sim signoff/niaplex.toml logic`, build/signoff/niaplex.sim.logic/spec/logic/tt_25c), passed all 20 cases. Every locked end of the nine cases kept slew 1 with the sums above, the bench found 3 calibration-failure cases and no unknown output after reset, and the training of normal_phase0 took 2631 word cycles (3.51 µs). The logic_failures row is met again.

The logic was also trained once on pulse files that no logic case uses (`python3 tb/train_on_model.py --pulses PULSES --out build/runs/slew2/train_tt_SAMPLE`). Those were the four extra mismatch samples of the model bench at tt_25c on commit 1ad05f1 (the five-sample run of the note "Model rows met on one mismatch sample"), and the doubled-wire pulse file of the model bench at tt_25c on commit c4858e7, whose residual decks ran at rep_str 8. The model's worst-phase echo at the trained codes is given for slews 0 to 3.

| Pulse file | Slew kept | Model's echo by slew (mV) | Word cycles |
|---|---|---|---|
| sample a | 1 | 69.7, 3.7, 19.0, 33.8 | 2650 |
| sample b | 1 | 71.7, 11.9, 22.2, 33.5 | 2644 |
| sample c | 1 | 71.9, 3.8, 19.3, 34.4 | 2650 |
| sample d | 1 | 68.7, 4.1, 21.3, 34.5 | 2643 |
| doubled wire loads, base rep_str 8 | 2 | 68.9, 21.9, 14.8, 24.4 | 2636 |

Every training locked and kept the model's best code, including code 2 where the doubled wire loads move the best there. The same command on the pulse file of the whole bench above (build/runs/slew2/train_tt) kept slew 1 in 2651 word cycles (3.54 µs).
