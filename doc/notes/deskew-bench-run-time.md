# Deskew bench run time

The deskew bench (benches/deskew.sp) now runs one transient from one supply ramp and counts dsk from 0 to 127 while the forwarded clock runs, one step at a time as the training logic moves it. For each code it follows the first clock edge that reaches the pad a period or more after the step, tap by tap from xdut.line0 to ck0, and takes the ck180 rise after that edge. The earlier bench started a fresh transient for every code and followed the seventh edge, so every code paid again for the 1.2 ns of clock ahead of that edge.

The code sources stay DC sources in the netlist, so that benches/deskew_clock.py can still set a single code, and the control block turns them into pulse sources that form a binary counter. All bits switch together with 15 ps edges, through the same 1 kohm as before.

ngspice keeps a measured time to seven digits, which is 0.1 ps late in a 214 ns run, so the deck takes the delay and the ck180 spacing as differences of two crossings, and it starts every search 1 ps ahead of the crossing before it.

## Hold

Every code is held for a whole, even number of periods of the 6 GHz clock, and the first step is at 0.95 ns, so that code 0 follows the seventh edge as before. A code needs the time from its step to its ck180 rise, and the longest of these is at the slowest corner, ss_105c, and code 127:

| Part of a 10-period hold at ss_105c, code 127 | Time (ps) |
|---|---|
| step to the followed edge at the pad | 290 |
| pad to ck0 | 1088 |
| ck0 to the ck180 rise | 87 |
| left before the next step | 200 |

The delays are from build/signoff/deskew_step_ss_105c.sim.deskew. The edge has to wait for the decoder, whose 32-fin inverter drives 64 unit loads on off6. After a step from code 63 to 64 at ss_105c, off6 is within 12 mV of ground 170 ps after the step and off5 within 13 mV of the rail after 220 ps. An edge that reached the pad 66 ps after that step came out 1.1 ps short of its settled delay, and the next one, 233 ps after the step, was within 0.03 ps of the later edges (build/try/exp/run_E). Eight periods would not hold the edge at all, and nine would leave 35 ps.

The count of periods is even because the divider on ck0 and the dummy divider on ck180 load the clock differently on alternate edges. At ss_105c and code 0 the delay alternates between 891.28 and 891.42 ps from one edge to the next (build/try/exp/run_A), and at code 126 the ck180 error alternates between 3.35 and 3.65 ps (build/try/exp/run_state_ss126). With an even hold every code is measured in the same state of both dividers.

The deck checks that the ck180 rise of every code comes before the next step. A code that loses its edge or overruns its hold is named in the log ("deskew: code N lost its edge or ran past the next step"), and the bench then prints no figures.

A deck run on its own holds every code for 10 periods (1.67 ns), which covers that code. The sign-off bench did the same at every corner until it took the hold of each segment from its own longest code (Hold per segment, below).

## Hold per segment

Most of a 10-period hold is idle at the fast and typical corners, and the early codes of every corner are shorter than code 127, so benches/deskew_bench.py now gives each of its four segments its own hold. The longest code of a segment is its last (31, 63, 95 or 127), because that code has every lower bit set and so switches in every unit load that another code of the segment does. Before a segment runs, a short run of that code alone steps it from code 0 at 0.95 ns, as every segment steps its first code, and holds it for 12 periods (24 if it overruns them). The deck prints, for every code, the time from its step to its ck180 rise ("hold code N used_ps T"). The segment's hold is the smallest even count of periods that covers the short run's time plus 20 ps.

The short run comes out 0.6 to 1.5 ps below the same code in its segment, partly because its code lands from code 0 and partly because the far end's clock runs at 166.67 ps, a little longer than the deck's period, so the wait from a step to its followed edge grows by 0.0033 ps a period through a segment. The margin covers this and a code whose ck180 error is larger than its neighbour's (by up to 2.6 ps at ff_m20c), and keeps the next step four of the simulator's largest time steps (5 ps) clear of the ck180 rise. Nothing else changes. Each code follows the same edge, the first to reach the pad a period or more after its step (about 288 ps after it), with the dividers in the same state, and the deck's check on the ck180 rise still fails the bench for a code that overruns. A short run that overruns 24 periods fails the bench too. The bench writes the hold of each segment at the top of its run.log.

| Corner | Hold, codes 0-31, 32-63, 64-95, 96-127 (periods) | Longest time from step to ck180 rise in each segment (ps) | Least time left before a step (ps) |
|---|---|---|---|
| tt_25c | 8, 8, 8, 8 | 1041, 1085, 1129, 1173 | 160 |
| ss_105c | 10, 10, 10, 10 | 1318, 1368, 1417, 1466 | 200 |
| ss_m20c | 8, 8, 10, 10 | 1230, 1276, 1322, 1367 | 57 |
| ff_m20c | 6, 6, 6, 8 | 866, 908, 951, 991 | 49 |
| ss_105c, wires doubled | 10, 10, 12, 12 | 1593, 1642, 1690, 1734 | 24 |

In every segment at every corner the last code was the longest. What the shortened bench no longer simulates is the idle clock after each code's ck180 rise, 2 to 4 periods of it per code where the hold came down, on which nothing is measured. It adds the four short runs of about 3 ns each (5.4 s of CPU for one at tt_25c).

### Runs

The unchanged bench is that of commit 6940d47, run from a second checkout. Both benches were run as `python3 benches/deskew_bench.py --corner CORNER --jobs 1 --out build/runs/deskew_base_CORNER` (unchanged) and `--out build/runs/deskew_hold_CORNER` (hold per segment), and the doubled wires as `python3 benches/deskew_sweep.py --wire-scale 2 --corner ss_105c --jobs 1 --out build/runs/deskew_sweep_w2_base` and `--out build/runs/deskew_sweep_w2`, the path of `make deskew-sweep`. The corner header of a local run comes from benches/corner.py and matches signoff's but for a `.option seed` line. The CPU is the user and system time of each command under `/usr/bin/time -v` (the .time file beside each run folder), which takes in every ngspice run it waited for. Each run simulated one segment at a time on a shared machine. The two benches at tt_25c ran side by side, and so did the unchanged bench at the other three corners, while the new one ran there beside other runs of its own. The new bench under signoff, `signoff sim signoff/niaplex.toml deskew --corner tt_25c` held to three cores by taskset, gave the same figures at tt_25c in 360 s of CPU and 2.1 minutes (build/signoff/niaplex.sim.deskew).

### Figures and codes

At tt_25c every code's delay agrees within 0.008 ps and its ck180 error within 0.009 ps (both at code 47), and every step within 0.010 ps (into code 48). The merged log prints six digits, so a delay is read to 0.001 ps.

| Code | Delay, unchanged (ps) | Delay, per segment (ps) | ck180 error, unchanged (ps) | ck180 error, per segment (ps) |
|---|---|---|---|---|
| 0 | 625.674 | 625.674 | 2.230 | 2.230 |
| 31 | 668.023 | 668.020 | 1.341 | 1.344 |
| 32 | 668.529 | 668.529 | 3.084 | 3.084 |
| 47 | 689.974 | 689.966 | 1.812 | 1.821 |
| 48 | 691.657 | 691.659 | 1.505 | 1.501 |
| 63 | 712.221 | 712.217 | 0.953 | 0.960 |
| 64 | 713.790 | 713.789 | 2.120 | 2.121 |
| 95 | 756.303 | 756.304 | 0.568 | 0.568 |
| 96 | 757.186 | 757.185 | 3.008 | 3.009 |
| 127 | 800.042 | 800.041 | 0.787 | 0.789 |

| Figure | tt_25c | ss_105c | ss_m20c | ff_m20c | ss_105c, wires doubled |
|---|---|---|---|---|---|
| step_max_ps, unchanged / per segment | 1.936 / 1.936 | 1.935 / 1.935 | 2.532 / 2.532 | 2.615 / 2.615 | 1.91 / 1.91 |
| step_min_ps | 0.505 / 0.505 | 0.823 / 0.823 | 0.470 / 0.470 | 0.248 / 0.247 | 0.83 / 0.83 |
| range_ps | 174.368 / 174.367 | 197.024 / 197.024 | 180.301 / 180.301 | 165.895 / 165.897 | 196.53 / 196.53 |
| monotonic | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| phase_error_ps | 3.0841 / 3.0843 | 5.6709 / 5.6709 | 4.1170 / 4.1156 | 3.2274 / 3.2352 | 4.8324 / 4.8324 |
| largest difference of a code's delay, ck180 error and step (ps) | 0.008, 0.009, 0.010 | 0, 0, 0 | 0.012, 0.010, 0.013 | 0.034, 0.027, 0.037 | 0.01, 0.004, 0.01 |

At ss_105c the hold stays at 10 periods, and the two runs agree to the last digit, which also shows that the short runs leave the segments alone. With doubled wires the merged log of benches/deskew_sweep.py prints a delay to 0.01 ps, and one code (40) moved by that digit. At ff_m20c the differences have both signs, with a mean under 0.001 ps over every segment, and a code's delay and ck180 error move by about the same amount in opposite directions (code 10: -0.034 and +0.027 ps), as a ck0 crossing read off a different time grid would. The same code in two segments of the unchanged bench differs by as much there (code 31: 0.012 ps of delay and 0.018 ps of ck180 error).

### CPU

| Corner | Simulated, unchanged (ns) | Simulated, per segment with short runs (ns) | CPU, unchanged (s) | CPU, per segment (s) | Change |
|---|---|---|---|---|---|
| tt_25c | 227 | 194 | 435 | 370 | -15 % |
| ss_105c | 227 | 239 | 401 | 428 | +7 % |
| ss_m20c | 227 | 217 | 417 | 400 | -4 % |
| ff_m20c | 227 | 161 | 492 | 353 | -28 % |
| four corners | 908 | 811 | 1745 | 1551 | -11 % |
| ss_105c, wires doubled | 272 | 262 | 491 | 456 | -7 % |

The CPU follows the simulated time within a few percent. At ss_105c nothing is saved, because the short run of code 31 gives 1317 ps, which with the margin misses 8 periods (1333 ps) by 4 ps, so the short runs cost 5 % there.

## Cost

The cost of a transient grows with the time simulated, and the supply ramp costs nothing special: one code at tt_25c took 1117, 2239 and 4483 Newton iterations for 1, 2 and 4 ns (build/try/exp/run_cost_1, run_cost_2 and run_cost_4). The earlier bench simulated about 271 ns at tt_25c (4 ns for code 0, then the seventh edge, the delay and 150 ps for every other code), and the new one simulates 214 ns at every corner. The saving should therefore be about 21 % at tt_25c, near 30 % at the slow corners, where the earlier bench simulated 294 to 306 ns, and 14 % at ff_m20c (248 ns), where most of each hold is idle. Side by side at tt_25c it was 25 %.

The CPU times below are the user time of `signoff sim build/try/deskew_step.toml deskew --corner CORNER` (or build/try/deskew_old.toml for the earlier deck) under /usr/bin/time -v, one ngspice process each. The two benches were run side by side at tt_25c for the comparison, and the earlier bench was not run at the other corners.

| Corner | Earlier bench (s) | Stepped bench (s) | Wall time, stepped (min) | Run folder, stepped |
|---|---|---|---|---|
| tt_25c, side by side | 1148 | 863 | 14.4 | build/signoff/deskew_step_pair_tt_25c.sim.deskew |
| tt_25c | | 814 | 13.6 | build/signoff/deskew_step_tt_25c.sim.deskew |
| ss_105c | | 766 | 12.8 | build/signoff/deskew_step_ss_105c.sim.deskew |
| ss_m20c | | 805 | 13.4 | build/signoff/deskew_step_ss_m20c.sim.deskew |
| ff_m20c | | 966 | 16.1 | build/signoff/deskew_step_ff_m20c.sim.deskew |

The earlier bench's run is in build/signoff/deskew_old.sim.deskew. It ran its last 4.8 minutes alone, after the stepped run had finished, which if anything favours it. The four corners of the stepped bench ran at once. ff_m20c costs the most because its faster edges take more time steps. CPU time on this shared machine moves by about a quarter with the load. The first runs of both benches, made beside two lane runs of another bench, took 1437 s for the earlier bench at tt_25c (build/try/first_runs_deskew_old.sim.deskew) and 1078 to 1296 s for the stepped one (build/try/first_runs_deskew_step_CORNER.sim.deskew, the same deck but for comments and the line that names a failed code), with the same figures code for code. Scaled by simulated time, the earlier bench would have taken about 4400 s over the four corners against 3351 s for the stepped one.

## Comparison with one code per transient

At tt_25c the earlier bench gives every code from a fresh transient (build/try/first_runs_deskew_old.sim.deskew, the previous deck run through build/try/deskew_old.toml). Over all 128 codes the new delays agree with it within 0.09 ps, the steps within 0.08 ps and the ck180 errors within 0.15 ps. At tt_25c and ss_105c, ten codes were also run one per transient with the deck of benches/deskew_clock.py, to which the ck180 rise was added (build/try/percode). At tt_25c these agree with the earlier bench to the last digit.

| Corner | Code | Delay, one code (ps) | Delay, stepped (ps) | ck180 error, one code (ps) | ck180 error, stepped (ps) |
|---|---|---|---|---|---|
| tt_25c | 0 | 625.675 | 625.675 | 2.230 | 2.230 |
| tt_25c | 1 | 627.191 | 627.195 | 1.588 | 1.581 |
| tt_25c | 31 | 668.018 | 668.023 | 1.349 | 1.342 |
| tt_25c | 32 | 668.522 | 668.528 | 2.994 | 3.085 |
| tt_25c | 63 | 712.207 | 712.220 | 0.976 | 0.955 |
| tt_25c | 64 | 713.786 | 713.788 | 2.011 | 2.123 |
| tt_25c | 95 | 756.296 | 756.304 | 0.582 | 0.569 |
| tt_25c | 96 | 757.173 | 757.185 | 2.891 | 3.007 |
| tt_25c | 126 | 798.639 | 798.643 | 1.187 | 1.306 |
| tt_25c | 127 | 800.038 | 800.042 | 0.794 | 0.787 |
| ss_105c | 0 | 891.237 | 891.236 | 5.138 | 5.138 |
| ss_105c | 1 | 892.801 | 892.842 | 4.941 | 4.881 |
| ss_105c | 31 | 938.888 | 938.914 | 4.922 | 4.875 |
| ss_105c | 32 | 940.486 | 940.548 | 5.471 | 5.254 |
| ss_105c | 63 | 988.812 | 988.849 | 4.276 | 4.222 |
| ss_105c | 64 | 990.685 | 990.743 | 5.002 | 4.816 |
| ss_105c | 95 | 1038.570 | 1038.590 | 3.900 | 3.868 |
| ss_105c | 96 | 1039.910 | 1039.950 | 5.046 | 4.865 |
| ss_105c | 126 | 1086.570 | 1086.680 | 3.828 | 3.492 |
| ss_105c | 127 | 1088.160 | 1088.260 | 3.487 | 3.308 |

The steps from code 0 to 1, 31 to 32, 63 to 64, 95 to 96 and 126 to 127 agree within 0.011 ps at tt_25c and 0.042 ps at ss_105c.

The ck180 error differs by up to 0.34 ps, for two reasons. First, the clock path is still settling at the seventh edge of a fresh run. At ss_105c and code 127 the ck180 error of a fresh run goes from 3.49 ps at the seventh edge to 3.31 ps from the eleventh on, which is the stepped value (build/try/exp/run_B), and the delay rises by 0.1 ps on the way. Second, the dummy divider on ck180 comes out of the supply ramp in a phase against the divider on ck0 that depends on the code. In fresh runs at tt_25c it comes up one way at codes 17, 18, 47, 111 and 119 and the other way at codes 16, 48, 112 and 120 (build/try/exp/run_state_CODE), while the stepped run keeps the phase in which code 0 came up, with no missed or extra divider edge over the first 19 codes (build/try/exp/run_stepped19). At those nine codes the ck180 error differs by 0.05 to 0.15 ps exactly where the dummy divider came up the other way, and by under 0.01 ps elsewhere. Neither bench covers both phases at every code. In a fresh run at tt_25c and code 32 the error is 2.99 ps at odd edges and 3.24 ps at even ones (build/try/exp/run_fixed_tt_32).

The figures at the four corners, against the sign-off runs of the earlier bench in the datasheet's deskew table (the smallest step from the Deskew load weighting note):

| Figure | tt_25c | ss_105c | ss_m20c | ff_m20c |
|---|---|---|---|---|
| largest step (ps), earlier | 2.01 | 1.96 | 2.52 | 2.64 |
| largest step (ps), stepped | 1.94 | 1.94 | 2.53 | 2.61 |
| smallest step (ps), earlier | 0.50 | 0.86 | 0.49 | 0.24 |
| smallest step (ps), stepped | 0.51 | 0.82 | 0.47 | 0.25 |
| range (ps), earlier | 174 | 197 | 180 | 166 |
| range (ps), stepped | 174.4 | 197.0 | 180.3 | 165.9 |
| monotonic, both | 1 | 1 | 1 | 1 |
| ck180 error, worst code (ps), earlier | 3.0 | 5.8 | 4.2 | 3.3 |
| ck180 error, worst code (ps), stepped | 3.09 | 5.67 | 4.12 | 3.23 |

The stepped figures are from build/signoff/deskew_step_CORNER.sim.deskew. At tt_25c the largest step is at code 112 in both benches, 2.009 ps before and 1.936 ps now, and code 112 is one of the codes where the fresh run's dummy divider came up the other way.

## Doubled wires

`make deskew-sweep` (benches/deskew_sweep.py) reads benches/deskew.sp as it stands, so it now runs the stepped deck. With every wire load doubled the 10-period hold is too short at ss_105c. The delay is 1167 ps at code 0 and 1364 ps at code 127, and from code 79 on the ck180 rise comes after the next step, so the deck names codes 79 to 127 and prints no figures (build/try/sweep_w2, 830 s of CPU). A hold of 12 periods leaves about 250 ps at code 127 there and simulates 257 ns, against about 340 ns for the earlier bench. The hold is therefore the deck parameter hold_periods, which was 10 in the sign-off bench and 12 for doubled wires until each segment took its own (Hold per segment). A short run of codes 0 to 2 at tt_25c with doubled wires and a hold of 12 followed every edge (/tmp/dsk_try/w2, 792.3, 793.6 and 794.9 ps). The doubled-wire figures in the datasheet are still those of the bench of one code per transient. The stepped deck in four segments was run with doubled wires at ss_105c alone (build/runs/deskew_sweep_w2, Hold per segment).
