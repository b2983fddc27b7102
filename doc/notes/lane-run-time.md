# Lane run time

## Symptom

The lane's transient (the whole slice over 440 bits, one ngspice thread) takes 3.6 CPU seconds a simulated bit at tt_25c, against about 1 that a lane of this size was expected to cost. Six lanes run in CI and they set its critical path.

| Run | CPU s | CPU s a bit | Time points | Run folder |
|---|---|---|---|---|
| tt_25c, codes -24,-15,16,2,65 | 1590 | 3.61 | 23425 | build/runs/speed/before_tt |

The command was `python3 benches/lane.py --corner tt_25c --codes=-24,-15,16,2,65 --no-model --out build/runs/speed/before_tt`. Note that the codes must follow `--codes=`, because argparse reads `--codes -24,...` as a missing argument.

## Where the time goes

ngspice's own counts for a 96-bit lane deck at tt_25c show that the cost is the evaluation of the transistors. The figures below come from build/runs/speed/exp/base96, the deck that `python3 benches/lane_cost.py --bits 96` writes, run with `rusage all`. The cost bench itself gave the same counts in build/runs/speed/step/2p (380 CPU seconds).

| Item | Figure |
|---|---|
| CPU time | 365 s, 3.8 s a bit |
| time points | 5156, 54 a bit, none rejected |
| Newton iterations | 19077, 3.7 a point |
| matrix load (device evaluation), by ngspice's clock | 321 s, 87 % |
| LU factor, solve, truncation error | 24 s, 9.5 s, 9.7 s |

Each iteration evaluates 1369 BSIM-CMG instances at about 12 µs each. The 2 ps step ceiling alone gives 42 points a bit. The other 12 come after breakpoints, about four a bit (the corners of the far-grid sources and of the transmit clock and data), after each of which ngspice takes a step of a tenth of the last one and doubles it back to the ceiling.

The slice holds 1351 of the transistors:

| Block | Transistors |
|---|---|
| serialiser | 445 |
| receiver (slicers, latches, dividers, demultiplexers) | 330 |
| forwarded-clock path (receiver, decoder, 16 deskew cells, splitter) | 288, of which the deskew cells hold 256 |
| SST driver, eight legs with pre-drivers | 128 |
| replica (slew stage and six legs) | 120, of which the legs hold 102 |
| own forwarded-clock driver | 26 |
| hybrid | 8 |
| pad clamps | 6 |

The bench adds 18 (the far end's and neighbours' pad clamps, the forwarded clock's pad, and the partner's pad and clock receiver).

## Cost of each part

Each row takes one part out of a 48-bit deck at tt_25c with the codes above: `python3 benches/lane_cost.py --bits 48 --fold --remove PART --out build/runs/speed/cost/PART`. These decks carry the folded driver described below, and the rows compare with its row. The machine ran 10 to 16 processes on 8 cores throughout, so CPU times scatter by about 10 %, while the iteration and point counts do not.

| Part taken out | Transistors | CPU s a bit | Iterations a bit | Points a bit | Run folder |
|---|---|---|---|---|---|
| none, driver as drawn (no `--fold`) | 1369 | 3.90 | 199.2 | 54.2 | build/runs/speed/cost/unfolded |
| none, driver folded | 1273 | 3.95 | 201.8 | 55.1 | build/runs/speed/cost/folded |
| partner's line, pad and clock receiver | 1267 | 3.75 | 201.8 | 55.1 | build/runs/speed/cost/partner |
| the above and the own forwarded-clock driver | 1239 | 3.73 | 201.4 | 55.1 | build/runs/speed/cost/fck_drv |
| neighbours' bench drivers (silent, pads out) | 1265 | 3.89 | 201.3 | 55.0 | build/runs/speed/cost/neighbours |
| deskew cells 2 to 15 | 1049 | 2.96 | 194.2 | 55.1 | build/runs/speed/cost/deskew |
| replica legs | 1171 | 3.36 | 201.9 | 55.1 | build/runs/speed/cost/replica_legs |
| channel and forwarded lines (resistors) | 1273 | 3.69 | 202.7 | 55.1 | build/runs/speed/cost/channel |

The forwarded-clock driver and the partner's receiver add no time points and no iterations, so they cost only their 34 transistors, about 2 %. The neighbours and the linear channel are as cheap. The cost follows the transistor count, and the deskew cells are the largest share that is not data path (256 transistors). The first slice, which took about 1.5 CPU seconds a bit, was not rebuilt, so how its cost split is not known.

## What was tried

| Change | Effect on the cost | Effect on the figures | Run folder | Kept |
|---|---|---|---|---|
| step ceiling 1 ps | 64 % more iterations (6.45 CPU s a bit) | ck0 1.24 ps earlier (median, 1.32 ps at most), ck180 1.23 ps, slicer input up to 2.3 mV apart | build/runs/speed/step/1p | no |
| step ceiling 3 ps | 18 % fewer iterations, 86 rejected points in 96 bits | ck0 1.42 ps later (median, 1.96 ps at most), ck180 1.37 ps, slicer input up to 4.0 mV apart | build/runs/speed/step/3p | no |
| step ceiling 4 ps | 25 % fewer iterations, 186 rejected points | ck0 2.3 to 3.4 ps later | build/runs/speed/exp/tmax4_96 | no |
| vntol 10 µV in place of 1 µV | 1.3 % fewer iterations | not compared | build/runs/speed/exp/vntol48 | no |
| driver legs folded in fours (m=4) | 7 % fewer transistors, 1.3 % more points (9 rejected in 48 bits), whole lane the same CPU time | agree to four digits | build/runs/speed/after_tt | no |

A larger step moves the clocks because the forwarded clock runs through its receiver, the 64 stages of the deskew line and the splitter before it reaches the slicers, and the integration error of each edge adds up along them. The move at 3 ps is 0.017 UI of sampling phase, close to one deskew step (1.94 ps at tt_25c), so the ceiling stays at 2 ps. It also means that the 2 ps lane's own ck0 carries an integration error of the same order (see the last section). The 1 and 3 ps rows were made with `python3 benches/lane_cost.py --bits 96 --step 1e-12 --out build/runs/speed/step/1p --against build/runs/speed/step/2p` and the same with 3e-12 and step/3p. The 4 ps and vntol rows were run from the same deck before the cost bench had its options (the 2 ps deck of that series gave exactly the iteration count of the cost bench), so they name a run folder but no command of the project. Gear integration was measured earlier at 14 % more time and was not tried again.

No two transistors of the slice are truly in parallel (same four nodes, model and size), so only identical copies can be folded, and the SST driver's legs are the only ones. Legs 0 to 3 are identical and hang on the same nets, and so are legs 4 to 7, so each group can run as one pre-driver and one leg with m=4 on every device (`benches/fold.py` builds the copy from the leaf netlists and checks that the clusters match). ngspice applies an instance m to OSDI devices exactly (tests/test_fold.py runs four inverter legs and their fold, which agree within 10 nV), while a multiplier on the subcircuit line does not reach them (see the note on the subcircuit multiplier). `python3 benches/fold.py --out build/runs/speed/fold` runs the driver alone, drawn and folded:

| Comparison | Pad, largest difference | Supply current, largest difference |
|---|---|---|
| folded against drawn, no rshunt | 1 nV | 0.14 nA |
| folded against drawn, rshunt=1e9 as in the lane | 0.050 mV | 3.2 µA |
| rshunt=1e9 against none, drawn | 0.066 mV | 4.3 µA |

With rshunt the folded deck is not exact, because rshunt puts 1 nS on every node, the devices' internal nodes too, and the folded deck has fewer nodes. The difference is smaller than what rshunt itself does. In the whole lane the folded driver gave the same figures to four digits but no saving (1590.45 against 1590.26 CPU seconds, 23737 against 23425 time points), because the folded devices take more, and some rejected, time points. The lane therefore keeps the drawn driver, and the fold stays as an option of the cost bench.

## Whole lane before and after

Both runs used `python3 benches/lane.py --corner tt_25c --codes=-24,-15,16,2,65 --no-model`, before with the drawn driver (build/runs/speed/before_tt) and after with the folded one (build/runs/speed/after_tt).

| Figure | Before | After | Difference |
|---|---|---|---|
| errors, far and own | 0, 0 | 0, 0 | none |
| far bits compared, own bits | 280, 120 | 280, 120 | none |
| own-signal rejection | 21.7667 dB | 21.7623 dB | -0.004 dB |
| eye height | 135.686 mV | 135.677 mV | -0.009 mV |
| eye width | 0.918436 UI | 0.918397 UI | -0.00004 UI |
| sampling margin, ck0 | 0.438877 UI | 0.438762 UI | -0.00012 UI |
| sampling margin, ck180 | 0.462743 UI | 0.462482 UI | -0.00026 UI |
| energy | 0.472098 pJ/bit | 0.472092 pJ/bit | -0.001 % |
| ck_tx1g5 delay | 117.539 ps | 117.539 ps | none |
| own pad phase | 0.647061 UI | 0.646786 UI | -0.0003 UI |
| CPU time | 1590.26 s (3.61 a bit) | 1590.45 s (3.61 a bit) | none |
| time points | 23425 | 23737 | +1.3 % |

The slow corner (ss_105c, codes -25,-14,15,1,46) was not run.

## What the lane no longer simulates

Nothing. The lane deck is the one it was, apart from an `rusage` line that writes the iteration and time-point counts into run.log, so that the cost of each CI lane can be read without a clock.

## Still open

The lane stays at about 3.6 CPU seconds a bit. Within what may be changed without changing the simulation, the cost is set by 1369 transistors, 3.7 iterations a point and 54 points a bit, and 1 CPU second a bit would need under a third of that. What could get there changes what is simulated and needs a decision. Examples are fewer deskew stages in the lane than on the die (14 cells out took 18 % of the transistors and 25 % of the CPU time in the table), a larger step with the clock move checked, or a lane that runs fewer bits.

The step test also shows that the lane's slicer clocks are not converged at 2 ps. Against the 2 ps run, ck0 comes 1.24 ps earlier at 1 ps, 1.42 ps later at 3 ps and about 2.6 ps later at 4 ps, close to 1.3 ps for every picosecond of step. Taken to a step of zero, the 2 ps lane's ck0 and ck180 come about 2.5 ps (0.03 UI) late. The sampling margins carry that error. The deskew decks (benches/deskew.sp and benches/deskew_clock.py), which make the model's ck0 and ck180 tables, run with a 5 ps ceiling, and how far their delays move with the step was not checked.
