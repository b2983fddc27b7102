# Deskew bench in four segments

The deskew bench now runs its 128-code sweep as four ngspice transients side by side, one thread each, so that a corner takes far less wall time than the one transient did (2.7 to 4.5 minutes against 9.2 at tt_25c on a loaded machine). signoff runs benches/deskew_bench.py once per corner. The script writes four copies of benches/deskew.sp into its own subfolders of $SIGNOFF_DIR, with the corner header and cell netlist that signoff supplies, waits for all four, merges their per-code lines and prints the same figures as before (deskew.step_max_ps, step_min_ps, range_ps, monotonic and phase_error_ps), computed over all 128 codes. `make deskew-sweep` (benches/deskew_sweep.py) runs the same script at each corner with doubled wires.

The deck takes two parameters, first_code and last_code, and its control block builds each dsk bit as a PWL source from them. A deck run on its own still counts from 0 to 127 in one transient, with the same hold, base time, followed edge and ck180 checks as before (doc/notes/deskew-bench-run-time.md).

| Run folder | Codes simulated | Codes kept | Step into the first kept code from |
|---|---|---|---|
| codes_000_031 | 0 to 31 | 0 to 31 | no step |
| codes_032_063 | 30 to 63 | 32 to 63 | code 31 of the same run |
| codes_064_095 | 62 to 95 | 64 to 95 | code 63 of the same run |
| codes_096_127 | 94 to 127 | 96 to 127 | code 95 of the same run |

Each code takes its delay and ck180 error from the segment that keeps it, and each step is the difference of two codes of one run, so the step across every boundary is still measured in one transient. Code 31, 63 and 95 are measured twice. The two values must agree within 0.05 ps of delay and 0.1 ps of ck180 error, or the bench fails. The bench also fails, and prints no figures, when a run fails in ngspice, names a code that lost its edge, misses or repeats a code, prints a line it can't read, or stops before its own figures. The merged code lines go to run.log in $SIGNOFF_DIR, in the format that benches/deskew_plot.py reads.

## Start of each segment

Every segment runs from its own supply ramp with uic, as the single deck does. Two things had to change at its start before the split runs gave the single run's values.

First, the dividers on ck0 and ck180 come out of the ramp in a phase against each other that depends on the code (doc/notes/deskew-bench-run-time.md). A segment whose code sources started at its own first code measured the ck180 errors of codes 64 to 127 0.11 to 0.14 ps below the single run (0.142 ps at code 88), while codes 0 to 63 agreed within 0.007 ps (build/runs/deskew_split_ramp_first). The code therefore sits at 0 through the ramp in every segment and steps to the segment's first code at 0.95 ns, where the single deck measures code 0. Up to that step every segment is the same transient as the single run, so the dividers start in the same phase.

Second, the first code of a run is taken on the seventh clock edge after the ramp, before the clock path has settled. With one code ahead of each segment and the code sources starting there, that code came out 0.005 to 0.013 ps short, and the steps into codes 32, 64 and 96 came out 0.006, 0.015 and 0.009 ps large (build/runs/deskew_split_local3). After the step from code 0 the code that lands is off by 0.07 to 0.26 ps of delay and up to 0.30 ps of ck180 error at tt_25c (build/runs/deskew_split_landing_checked, whose check on that code failed the bench), and by up to 0.67 ps of ck180 error at ss_105c. Each segment therefore starts two codes ahead of its own. The first of them absorbs the step from 0 and is dropped, and the second is taken ten periods later on a settled clock path, like every code of the single run after code 0.

The attempts were run as `signoff sim signoff/niaplex.toml deskew --corner tt_25c --out build/runs/deskew_split` and the folder renamed afterwards (deskew_split_ramp_first and deskew_split_landing_checked), except build/runs/deskew_split_local3, which is `python3 benches/deskew_bench.py --corner tt_25c --jobs 3 --out build/runs/deskew_split_local3`.

## Comparison with the single deck at tt_25c

Both runs use the same schematic at tt_25c, as drawn:

- single deck: `signoff sim signoff/niaplex.toml deskew --corner tt_25c --out build/runs/deskew_single`, with the [[bench]] entry still `deck = "benches/deskew.sp"`
- split bench: `signoff sim signoff/niaplex.toml deskew --corner tt_25c --out build/runs/deskew_split`

The deck has changed in comments only since the split run.

Over all 128 codes the split bench's delays agree with the single run within 0.006 ps and its ck180 errors within 0.008 ps (both at code 51, inside the second segment). The steps agree within 0.007 ps (into code 52). The deck prints six digits, so a delay is read to 0.001 ps.

| Code | Delay, single (ps) | Delay, split (ps) | ck180 error, single (ps) | ck180 error, split (ps) | Step, single (ps) | Step, split (ps) |
|---|---|---|---|---|---|---|
| 0 | 625.674 | 625.674 | 2.230 | 2.230 | | |
| 1 | 627.195 | 627.195 | 1.581 | 1.581 | 1.521 | 1.521 |
| 31 | 668.023 | 668.023 | 1.342 | 1.341 | 1.404 | 1.404 |
| 32 | 668.528 | 668.529 | 3.085 | 3.084 | 0.505 | 0.505 |
| 33 | 670.126 | 670.126 | 2.487 | 2.487 | 1.598 | 1.597 |
| 63 | 712.220 | 712.221 | 0.955 | 0.953 | 1.293 | 1.290 |
| 64 | 713.788 | 713.790 | 2.123 | 2.120 | 1.568 | 1.568 |
| 65 | 715.323 | 715.322 | 1.484 | 1.487 | 1.535 | 1.532 |
| 95 | 756.304 | 756.303 | 0.569 | 0.568 | 1.444 | 1.443 |
| 96 | 757.185 | 757.186 | 3.007 | 3.008 | 0.881 | 0.882 |
| 97 | 758.826 | 758.826 | 2.376 | 2.375 | 1.641 | 1.640 |
| 127 | 800.041 | 800.042 | 0.787 | 0.787 | 1.398 | 1.399 |

The two runs of each code measured twice agree within 0.001 ps of delay and 0.0014 ps of ck180 error (code 31: 668.024 and 668.023 ps, code 63: 712.222 and 712.221 ps, code 95: 756.304 and 756.303 ps).

| Figure | Single deck | Split bench |
|---|---|---|
| step_max_ps | 1.9356 | 1.936 |
| step_min_ps | 0.5055 | 0.505 |
| range_ps | 174.367 | 174.368 |
| monotonic | 1 | 1 |
| phase_error_ps | 3.08505 | 3.08409 |

The single deck takes its steps from delays at full precision, and the split bench from the printed six digits, which accounts for the last digit of the step figures.

## Run time

The times are from /usr/bin/time -v around each run's command (the .time file beside each run folder in build/runs). The machine was shared with other benches throughout, with a load average of 16 to 20 on 8 cores during the split runs.

| Run | Codes simulated | User CPU (s) | Wall (min) |
|---|---|---|---|
| single deck, build/runs/deskew_single | 128 | 489 | 9.2 |
| split, build/runs/deskew_split | 134 | 679 | 4.5 |
| split, build/runs/deskew_split_landing_checked (same transients) | 134 | 611 | 2.7 |
| split with one code ahead and three runs at a time, beside the single deck, build/runs/deskew_split_local3 | 131 | 491 | 5.1 |

The split bench simulates about 227 ns against 214 ns for the single deck (six more codes and three more ramps), so it should cost about 6 % more CPU. The 611 to 679 s of the two full split runs reflect the machine's load more than the bench. The run of build/runs/deskew_split_local3, made with `python3 benches/deskew_bench.py --corner tt_25c --jobs 3` while the single deck ran, took the same CPU time as the single deck beside it. Each segment of build/runs/deskew_split took 252 to 269 s of wall time. With four free cores a corner takes as long as its longest segment, 34 codes and a ramp, a little over a quarter of the single deck.

## Other corners

The split bench was also run at ss_105c, ss_m20c and ff_m20c with `python3 benches/deskew_bench.py --corner CORNER --out build/runs/deskew_split_CORNER` (the corner header from benches/corner.py in place of signoff's). The single deck was not run again at these corners.

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Monotonic | ck180 error, worst code (ps) | Codes measured twice, largest difference of delay and ck180 error (ps) | Code that lands from 0, largest difference (ps) | User CPU (s) | Wall (min) | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 1.936 | 0.505 | 174.37 | 1 | 3.08 | 0.001 and 0.001 | 0.26 and 0.30 | 679 | 4.5 | build/runs/deskew_split |
| ss_105c | 1.935 | 0.823 | 197.02 | 1 | 5.67 | 0.001 and 0.001 | 0.21 and 0.67 | 580 | 3.1 | build/runs/deskew_split_ss_105c |
| ss_m20c | 2.532 | 0.470 | 180.30 | 1 | 4.12 | 0.003 and 0.002 | 0.30 and 0.21 | 584 | 3.3 | build/runs/deskew_split_ss_m20c |
| ff_m20c | 2.615 | 0.248 | 165.90 | 1 | 3.23 | 0.012 and 0.018 | 0.23 and 0.20 | 747 | 3.5 | build/runs/deskew_split_ff_m20c |

The figures agree with those of the stepped single deck in doc/notes/deskew-bench-run-time.md, made on an earlier commit, within 0.01 ps for the steps and the ck180 error and 0.05 ps for the range. The codes measured twice stay well inside the limits of 0.05 and 0.1 ps at every corner, while the code that lands from 0 would fail them everywhere, which is why it is dropped.

## What the bench no longer simulates

Every code and every step from 0 to 127 is still measured with the clock running, and every step is inside one transient. What is gone is one continuous count from 0 to 127. The state of the line, decoder and dividers at codes 30, 62 and 94 now comes from a step out of code 0 rather than from the count up to them. That step is one the logic never makes, but the deck still follows the edge after it and fails the bench if the edge is lost. At tt_25c the split changed no delay or ck180 error by more than 0.008 ps. A divider that came up in the other phase in one segment would show at the code measured twice, and the check catches it wherever it moves that code's ck180 error by more than 0.1 ps (0.11 to 0.14 ps at tt_25c in build/runs/deskew_split_ramp_first).
