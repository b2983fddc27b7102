# Systematic slicer offset in the silent slice

## Symptom

In the CI run of commit cc16bad the model bench trained trims of -22 to -28 (of -32) on slicer 0 and -14 to -16 on slicer 1 at every corner, and over the lane's mismatch sample and two others the six trims at tt_25c averaged -15 codes. The slicer bench's 20 samples trimmed within ±12 codes around zero. About half of the trim range was spent before any mismatch, so a 3σ sample could saturate the trim and end the training in FAIL.

## Cause

With both ends silent the pad and the replica node should sit at the same level, but the hybrid's 2:1 dividers draw about 90 µA from VDD into each of them. The pad has 29 Ω behind it (the own driver against the line and the far driver) and the replica node about 330 Ω (the 400 Ω replica against its scaled load), so the divider lifts the replica node by about 19 mV more than the pad. mid_ref at 0.443 VDD took back only part of that. We measured the silent slice with benches/idle_offset.py, which holds the own driver and the replica silent (tx_idle high, rep_en low), the far end and the neighbours at mid-rail behind the channel, and runs an operating point with the hybrid in place and another without it for the Thevenin sources.

| Corner | pad (mV) | rep (mV) | np - nn (mV) | rxp - rxn (mV) |
|---|---|---|---|---|
| tt_25c | 352.49 | 371.49 | -9.50 | -13.46 |
| ss_105c | 333.95 | 351.72 | -8.88 | -10.17 |
| ss_m20c | 334.61 | 352.50 | -8.95 | -9.84 |
| ff_m20c | 370.73 | 390.87 | -10.07 | -17.23 |

These are from `python3 benches/idle_offset.py --runs build/runs/idle/before` at commit c4858e7 with the idle deck added. At 2.2 to 3.0 mV a step, the -10 to -17 mV at the slicer input is 4 to 6 codes at every corner.

The slicer bench saw most of this term but not all of it. Its Thevenin sources put the pad at VDD/2 behind 29.2 Ω and the replica node at VDD/2 behind 233 Ω, where the slice has 328 Ω, and without mismatch its slicers tripped at +10.7 mV at code 0 (the note "Mismatch samples on the OSDI devices") against 13.5 mV at the slicer input of the slice.

The model added a second term. Its trip decks (benches/characterise.py) drove the slicers at 0.45 V of input common mode, while the hybrid's output sits at 0.58 to 0.61 V over the corners. The trim step grows with the common mode, so the model's trim range was about 30 % short and its codes about 40 % too large in magnitude. A coarse trip ramp at tt_25c without mismatch gave -56.6 and +55.7 mV at codes -32 and 31 at 0.45 V, and -80.5 and +79.9 mV with every ramp source moved up to 0.6 V (build/runs/scratch/trip_cm, from a one-off script that called trip_deck and trip_points of benches/characterise.py; the script is not kept).

## Fix

mid_ref is now 1.75 kΩ over 700 Ω, still 500 Ω but at 0.286 VDD, so the replica's load pulls the node down by as much as the divider lifts it. The level is a resistor ratio and follows VDD, and the replica's swing and source resistance do not change. The same deck after the fix (`python3 benches/idle_offset.py --runs build/runs/idle/after`) gives the figures below.

| Corner | pad (mV) | rep (mV) | pad source (Ω) | rep source (Ω) | np - nn (mV) | rxp - rxn (mV) |
|---|---|---|---|---|---|---|
| tt_25c | 352.49 | 352.47 | 29.2 | 328.1 | 0.01 | 0.01 |
| ss_105c | 333.95 | 333.08 | 33.5 | 390.4 | 0.44 | 0.50 |
| ss_m20c | 334.61 | 334.38 | 33.1 | 378.7 | 0.11 | 0.13 |
| ff_m20c | 370.73 | 371.20 | 25.1 | 274.3 | -0.23 | -0.40 |

The slicer bench now runs the source deck of benches/idle_offset.py at its corner first and drives the hybrid from the measured levels and resistances of the silent pad and replica nodes, so it sees whatever static term the slice has. The model's trip decks run at the common mode that the same deck measures at the hybrid's output, (rxp + rxn)/2, which is stored in pulses.json.

## Attempts

Both attempts changed only the netlisted mid_ref in build/xschem and ran the same deck.

| mid_ref | Level | rxp - rxn at tt_25c, ss_105c, ss_m20c, ff_m20c (mV) | Run folder |
|---|---|---|---|
| 1.75 kΩ over 700 Ω | 0.286 VDD | 0.01, 0.50, 0.13, -0.40 | build/runs/idle/try_1.75k |
| 1.70 kΩ over 710 Ω | 0.295 VDD | -0.76, -0.11, -0.44, -1.36 | build/runs/idle/try_1.70k |

The first is kept, because it holds every corner within 0.5 mV.

## The two slicers

The lane's slicer 0 trimmed about 8 codes further than slicer 1. Without mismatch the slicer bench sees no such difference: at code 0 both slicers trip at -1.88 and -1.90 mV at the hybrid inputs (-1.28 and -1.29 mV at the slicer input) at tt_25c, from a 32-decision sweep over 30 mV (build/runs/slicer/nomismatch/tt_25c, a one-off call of the bench's own sweep with no alter lines). The clock splitter and kickback add no systematic difference between the slicers in the bench.

The lane's own mismatch sample accounts for the difference, and the two terms above for the rest. With that sample the model's trip decks at commit c4858e7 put code 0 at +27.7 mV on slicer 0 and +9.9 mV on slicer 1, with 1.88 mV a step, and the silent level at the slicer input was -16.1 mV. The logic therefore needed (-16.1 - 27.7)/1.88, about -23, and (-16.1 - 9.9)/1.88, about -14, and it trained -24 and -15. After the fix the decks give +32.5 and +12.4 mV at code 0 with 2.77 mV a step and a silent level of -2.2 mV, so about -13 and -5, and the logic trains -13 and -6. The slicer bench run on that sample alone trims to -13 and -5 (`lane`, build/runs/slicer/lane_seed/tt_25c).

## Results

| Run | Figures | Run folder |
|---|---|---|
| `signoff sim signoff/niaplex.toml model --corner tt_25c -j 2 --out build/signoff/model_tt` | training_passed 1, trims -13 and -6 (w2_: -15 and -6), silent level -2.2 mV with the lane's sample, trip decks at 0.600 V, rep_slew 3, timing margin 0.128 UI | build/signoff/model_tt/spec/model/tt_25c |
| the same at ss_105c (`--out build/signoff/model_ss_105c`) | training_passed 1, trims -17 and -7, rep_slew 1, timing margin 0.246 UI; the doubled-wire stage stops in the transmitter deck as before | build/signoff/model_ss_105c/spec/model/ss_105c |
| the same at ff_m20c (`--out build/signoff/model_ff_m20c`) | training_passed 1, trims -11 and -5 (w2_: the same), rep_slew 2, timing margin 0.253 UI | build/signoff/model_ff_m20c/spec/model/ff_m20c |
| the same model stage at commit c4858e7, block decks by `python3 benches/characterise.py --corner tt_25c` and the logic trained on them | trims -24 and -15, silent level -16.1 mV, trip decks at 0.45 V | build/runs/base_model/tt_25c |
| `python3 benches/slicer.py` on the sample `lane` at tt_25c | trims -13 and -5, residual 1.68 mV | build/runs/slicer/lane_seed/tt_25c |
| `signoff sim signoff/niaplex.toml slicer --corner CORNER --out build/signoff/slicer_CORNER` | 20 samples at each corner; worst residual 2.79 mV (tt_25c), 2.23 mV (ss_105c), 1.86 mV (ss_m20c), 3.48 mV (ff_m20c); largest trained code 18, 23, 21 and 15 | build/signoff/slicer_CORNER/spec/slicer/CORNER |

The model's trims at tt_25c now match those that the transistors give for the same sample within one code, and what is left of them is that sample's mismatch, not a systematic term. Over the slicer bench's 20 samples at tt_25c the codes average +3.9 on slicer 0 and +3.0 on slicer 1 (about 9 mV at the slicer input), while without mismatch the slicers trip at -1.3 mV at code 0, half a code. The 15 codes found above are gone. The smaller mean belongs to this set of samples, which is the same at every corner: it is about two to three standard errors of a 40-code mean with a spread of 7 codes, and the largest code is s14's slicer 0 at every corner (18, 23, 21 and 15 at tt_25c, ss_105c, ss_m20c and ff_m20c). At ss_105c that leaves one code to the row's 24, where the trim step is 2.18 mV against 2.55 mV at tt_25c.

## Still open

The model bench at tt_25c now misses its timing-margin row, 0.128 UI against at least 0.15, because the training picks rep_slew 3 where it picked 2 before. With the same pulses and the codes given, the model's margin is 0.318 UI at rep_slew 1, 0.255 UI at 2 and 0.128 UI at 3. The pick is not a property of this change alone: the logic trained on the new pulses with the old slicer trips, on the old pulses with the new trips, and on the new pulses with the old silent levels also settles at rep_slew 3 (0.110 to 0.120 UI), and only the old pulses with the old trips and levels give rep_slew 2 (build/runs/scratch/mix, from one-off mixes of the two pulses.json files, and build/runs/base_model/tt_25c/train). The slew search therefore turns on residual details of the offsets and the trims, as the note "Slew search followed the strength residual, not the slew" found for the strength residual. At ss_105c and ff_m20c the row is met (0.246 and 0.253 UI, against 0.27 and 0.32 UI in the CI run of cc16bad), and ss_m20c was not run. Before this change the trims were -22 to -28 and -14 to -16 at every corner, and they are now -11 to -17 and -5 to -7 over the three corners run.
