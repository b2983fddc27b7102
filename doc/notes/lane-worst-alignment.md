# Lane at the model's worst echo phase and worst alignment

The two dies are mesochronous, so the own echo meets the receive clock at every phase in the field. The earlier lanes ran at the one phase their stimulus gave and with unaligned PRBS patterns, and at ss_m20c they read a 107 mV eye where the link model's peak-distortion eye was 53 mV. Moving the phase alone to the model's worst did not close that gap (110 mV, no error), because the own pattern and both neighbours only reach their worst together at a far bit in a small share of runs. The lane now takes its echo phase and its patterns from the model stage, so that the transistor eye is judged where the model says the eye is smallest.

## What is searched

The search runs on the lane sample's link model at the corner, after the block decks and the transmitter deck (benches/alignment.py, called from the lane's model stage).

1. The worst echo phase is the one that `Link.margins` takes for the eye at the codes: the phase of the own response at the sampling instant where the own signal and the near-end pair spread the eye most.
2. The two slicers sample a few picoseconds apart on the UI grid, so the echo can sit at that phase for one of them only. For each slicer we compute the transmit clock delay that puts it there, and we keep the slicer for which the peak-distortion eye at both slicers' instants comes out lower.
3. The targets are two far bits of the compared span on the far PRBS-7's worst ISI runs, a one and a zero, each on the slicer whose bound for its level is the worse. Every run of up to seven bits occurs in the 184 bits of the span, so the far pattern's worst for the pulse's main cursors is there.
4. Each other source gets the start state that pulls hardest against both targets together, one source at a time by superposition: the own PRBS-9 over its 511 states (with the replica on, the far-level terms and the edge term counted once) and each neighbour's PRBS-15 over its 32767 states.

What is free and what is fixed:

| Quantity | Free or fixed | Why |
|---|---|---|
| Own echo phase | free, set by ck_tx6's start | the dies are mesochronous |
| Own, n1a, n3a, n1b, n3b start states | free | each is a generator of its own |
| n1a and n3a bit grid | fixed to the own pads | the near die clocks them with the own driver |
| n1b and n3b bit grid | fixed to the far data | the far die clocks them with the far data |
| Far pattern | fixed (PRBS-7, seed 0x55) | the targets are chosen on it |

Each source stays a generator of its own length (PRBS-9 for the own driver, PRBS-15 for each neighbour), so it is still independent of the far PRBS-7. ck_tx6 only ever starts later than before, by 0 to 1 UI, so the transmit dividers power up as they did.

The replica codes move the worst echo phase, and the training sets them. The first training therefore runs at the worst phase of the model's reference codes, and a second one runs when the trained codes move the worst phase by more than 0.02 UI. The lane prints the search as `alignment_*` lines: the phase, the clock delay, each target with its far signal, and what the own driver and every neighbour add there against the most any bits could add (`*_bound_mv`).

## Gap to the peak-distortion eye

The model prints its eye for the run's bits (`model_run_eye_height_mv`) beside three peak-distortion eyes at the same codes.

| Figure | Peak-distortion eye |
|---|---|
| `model_pd_eye_height_mv` | the model bench's, with the far-end pair at a worst phase of its own as a margin for lane-to-lane skew at the far die |
| `model_pd_worst_eye_height_mv` | at the run's sampling instants, with every neighbour at the phase its die's clock gives it and the echo swept over one UI to its worst |
| `model_pd_clocked_eye_height_mv` | the same with the echo at the run's own phase |

The second is the smallest eye that any bits of a run can give at these instants, so `model_pd_gap_pct`, how far the run's bits fall short of it as a share of it, tells whether the run was judged at the worst case. The project row lane_worst_case_reached holds it at 2 %. `model_pd_pattern_gap_pct` takes the third in its place and shows how well the patterns are aligned at whatever phase the run has, and `model_pd_bench_gap_pct` takes the bench's eye. The bench's gap is mostly the far-end pair, which adds under 0.4 mV at the far data's phase against 10 to 15 mV at its own worst phase.

## Echo lag

The logic's echo-lag search scores the own bits at each lag against the decisions with the replica off. Where the sample sits on an own edge the score splits between two lags, and the lag picked can flip on a picosecond. The lane emulates that search on the model's slicer stream at the trained echo position and at the run's (`model_echo_lag`, `run_echo_lag`, with the share of agreeing decisions and the runner-up), and reads the lag and share that the training itself ended with (`training_echo_lag`, `training_echo_lag_share`, which count on the logic's own pipeline and so differ from the model's lags by a constant). The echo phase error of the lane_echo_phase_agreement row is the phases' distance on the UI circle plus one UI for every lag between the two emulated picks, so a run on another lag fails the row by a whole UI.

At the worst phases of the runs below the split is not even. At every corner the emulated search agrees on all decisions at one lag and the runner-up sits at chance (0.5), and the training itself ended with 128 of 128 decisions agreeing. At tt_25c the next lag takes over between 0.03 and 0.05 UI after the trained position (0.75 against 0.74 at +0.03 UI), at ss_m20c 0.09 UI after it (scanned with `lane.echo_lags` in steps of 0.005 UI on the pulse files and trained codes of the tt_25c and ss_m20c runs below). A run within the gate's 0.05 UI can therefore still land on the other lag at tt_25c, and the gate would then fail.

## Runs

Each corner ran as drawn with `NIAPLEX_DECK_CACHE=off signoff sim signoff/niaplex.toml lane --corner CORNER --at wire_scale=1 --out build/signoff/lane_CORNER` on commit b79f2ad (ss_m20c without `--at`, which adds the doubled-wire run). The search chose the following (target bits count from the first far bit of the transient, of which 144 are silent).

| Corner | Echo phase (ps) | Slicer at it | ck_tx6 later by (ps) | Trainings | Target one (bit, slicer) | Target zero (bit, slicer) | Own seed | n1a, n3a seed | n1b, n3b seed |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 65.4 | 1 | 60.6 | 1 | 210, 0 | 277, 1 | 455 | 10028 | 17374 |
| ss_105c | 4.5 | 0 | 13.7 | 2 | 283, 0 | 364, 1 | 144 | 26324 | 16407 |
| ss_m20c | 79.2 | 0 | 30.5 | 2 | 210, 0 | 277, 1 | 455 | 10028 | 17374 |
| ff_m20c | 51.0 | 1 | 2.2 | 1 | 210, 0 | 277, 1 | 483 | 10028 | 25071 |
| ss_m20c, wires doubled | 6.3 | 0 | 3.6 | 2 | 283, 0 | 364, 1 | 144 | 26324 | 16407 |

At every target the own driver and the near-end pair came within 0.6 mV of the most any bits could add (at ss_m20c the own driver adds -27.03 mV against a bound of -27.07 mV at the one, and n1a -4.160 against -4.160 mV). The far-end pair adds 0.08 to 0.43 mV at the far data's phase.

| Figure | tt_25c | ss_105c | ss_m20c | ff_m20c | ss_m20c, wires doubled |
|---|---|---|---|---|---|
| Errors, of bits compared | 0 of 280 | 0 of 280 | 0 of 280 | 0 of 272 | 0 of 280 |
| Eye height (mV) | 124.0 | 94.2 | 71.9 | 140.3 | 74.5 |
| Eye width (UI) | 0.913 | 0.884 | 0.888 | 0.911 | 0.906 |
| Rejection (dB) | 31.8 | 26.7 | 27.3 | 30.2 | 22.9 |
| Energy (pJ/b) | 0.471 | 0.395 | 0.382 | 0.569 | 0.413 |
| Model eye for the run's bits (mV) | 119.3 | 94.0 | 65.7 | 146.9 | 70.2 |
| Model against transistors (%) | 3.8 | 0.2 | 8.7 | 4.7 | 5.8 |
| Worst clocked peak-distortion eye (mV) | 117.9 | 94.3 | 65.3 | 145.8 | 70.1 |
| model_pd_gap_pct | 1.14 | -0.31 | 0.64 | 0.79 | 0.07 |
| Bench's peak-distortion eye (mV) | 99.0 | 85.2 | 52.8 | 120.1 | 59.0 |
| Echo phase error (UI) | 0.004 | 0.020 | 0.006 | 0.002 | 0.022 |

Every row of the lane is met at every corner, the slow-corner eye at ss_m20c by 11.9 mV. The negative gap at ss_105c comes from the run's own bits, 0.020 UI later than planned, while the near-end pair's grid was set from the planned start, so the run's bits sit slightly below the sweep, which keeps the near-end pair on the own pads.

The earlier stimulus ran with `make lane-nominal` into build/runs/lane_nominal (exit 0 at both corners, commit b79f2ad):

| Figure | tt_25c | ss_m20c |
|---|---|---|
| Echo phase (UI) | 0.926 | 0.126 |
| Errors, of bits compared | 0 of 280 | 0 of 280 |
| Eye height (mV) | 165.6 | 107.2 |
| Model eye for the run's bits (mV) | 171.0 | 109.7 |
| Worst clocked peak-distortion eye (mV) | 117.9 | 65.3 |
| model_pd_gap_pct | 45.0 | 68.0 |
| model_pd_pattern_gap_pct | 1.9 | 2.3 |

At the earlier phase the patterns come near the eye at that phase (the pattern gap of about 2 %), but that eye is 45 to 68 % larger than at the worst phase, so the phase is what the earlier lanes missed most. The slow-corner eye moves from 107 mV to 72 mV.

## Failures met

- The first gap figure took the clocked eye at the run's own echo phase. The earlier stimulus then came within 1.9 % and 2.3 % of it, so it told nothing about the phase. The row now takes the clocked eye at its worst over the echo phase, and the earlier stimulus is 45 % and 68 % off it.
- The clocked eye first took the far pulse's main cursor at the sampling instant folded into one UI. For a far pulse whose peak comes later than one UI this reads the wrong cursor, which the synthetic pulse file of the tests showed (-304 mV against the 96 mV eye of its bits, in tests/test_alignment.py::test_aligned_bits_meet_the_clocked_peak_distortion_eye). The main cursor is now the one that labels the sample, as in the model's eye for a run.
- A single target bit left the other side of the eye to chance: at tt_25c six random draws of the other generators stayed 0.7 to 9.8 mV short of the bound on the untargeted side (build/dev/try.py on the pulse file of `python3 benches/chain.py --corner tt_25c --out build/dev/tt_25c`). The search now targets a one and a zero together.
