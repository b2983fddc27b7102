# Flow run time

## Symptom

One whole run of the flow bench costs about 75 CPU minutes, against the 10 that the plan gives the flow and its fault together. The run that flow/config.mk now makes (`/usr/bin/time -v python3 benches/cpu_time.py run python3 benches/flow_bench.py --out build/runs/flow/try3 --cores 2`) took 40:46 of wall time and 4475 CPU s (4244 s user, 231 s system), with a peak of 6.4 GB in detailed routing. Every limit of the flow is a count or a switch, none a time.

## Cause

Detailed routing holds three quarters of it. The layout has 25,228 instances and about 24,400 nets, 1,945 of them from the tie cells that hold the unused set or reset pin of every flip-flop high (ASAP7's only flip-flop with a reset, DFFASRHQNx1, has both). TritonRoute left 4,382 violations after its first pass, and its second pass rerouted nearly as much of the die again.

| Step (try3) | Wall | CPU s |
|---|---|---|
| synthesis (yosys and ABC) | 0:57 | 59 |
| floorplan, taps, power grid | 0:44 | 47 |
| placement, resizing, legalisation | 2:56 | 251 |
| clock tree and its repair | 1:14 | 134 |
| global routing, mostly pin access | 3:36 | 407 |
| detailed routing: pin access, then passes 0 to 4 with 4382, 335, 168, 5 and 0 violations | 29:03 | 3410 (pin access 338, pass 0 1210, pass 1 1148, pass 2 479) |
| fill, merge, final report with extraction | 1:11 | 100 |
| the bench's own timing, two library corners | | 67 |

## Attempts

| Run | Change | Result | CPU s |
|---|---|---|---|
| build/flow_try1 | first SDC, ORFS repair defaults (every violating endpoint, last gasp) | stopped in the clock tree's repair after 11:35 of wall time, worst slack stuck at −1073 ps on the path of doc/notes/flow-word-clock-setup.md | 1885 when stopped, 1512 of it in that repair |
| build/runs/flow/try2 | adders left to ABC, TNS_END_PERCENT 5, SKIP_LAST_GASP 1 | the clock tree step took 10:51: 413 setup iterations that never moved the worst slack from −561.5 ps, then 929 hold buffers (doc/notes/flow-latency-span.md); stopped in global routing's repair | 1888 through the clock tree, 1542 of it in that step |
| build/runs/flow/try3 | SDC with the slice corners one at a time, TNS_END_PERCENT 0, SKIP_INCREMENTAL_REPAIR 1 | whole run, every figure printed | 4475 |
| build/runs/flow/try4 | as try3 with CORE_UTILIZATION 40 and PLACE_DENSITY 0.50, NUM_CORES 1 | stopped after detailed placement to free its core for the fault run | 296 through detailed placement, against 345 for try3 |
| build/signoff/niaplex.sim.flow/spec/flow/tt_25c | try3's flow, `signoff sim signoff/niaplex.toml flow --corner tt_25c` on commit 22151a4 | the same layout, route passes and slacks as try3, 38:58 of wall time | 4275 |
| build/faultcopy/build/runs/flow_fault | try3's flow with tests/faults/flow_sdc_no_derate.patch applied in a copy of commit e753f9c's flow and bench, NUM_CORES 1 | derate_pct 0, so the fault fails flow_derate; 1:06:53 of wall time | 4013 |

The repair settings took the clock tree step from 1542 to 134 CPU s. Setup repair can't close the transmit word clock's path, so it worked on that path alone for minutes, and repairing 0 % of the other violating endpoints (only the worst one) keeps the hold repair and the worst path's own moves. Global routing's repair was skipped as well, because the clock tree step already cleared hold, and the final timing of try3 met hold at both corners with 14.6 ps or more. The setup figure of the slow corner is a miss either way.

NUM_CORES 1 spends less CPU than 2 on the same steps, at a much longer wall time. Global placement took 89 CPU s at one core (try4) and 128 at two (try3), where the system time alone went from 1 to 18 s.

## Smaller logic

Detailed routing costs about as much for each net in its first two passes whatever their violations, so the run's CPU follows the size of the logic. These runs measured that.

| Run | Change | Result | CPU s |
|---|---|---|---|
| build/exp/base (an earlier checkout, not kept) | ORFS synthesis and floorplan alone on commit ea38a84, `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=... NUM_CORES=2 floorplan` | 18,748 cells, 2501.5 µm², 1938 DFFASRHQNx1; the floorplan adds 1944 TIEHI and 1 TIELO, so 20,693 instances go to placement | not read |
| build/exp/rtl_sync (not kept) | the same, every always_ff but reset_sync given a synchronous reset by a sed on a copy of rtl/ | 19,638 cells, 2564.8 µm², 1918 DFFHQx4, 14 tie cells: 19,652 instances, 5 % fewer for 2.5 % more area; not routed, and not kept in the design | not read |
| build/exp/rtl_nolag (not kept) | the same, train_meas's 32-lag accumulation held at zero (a measurement, not a design) | 12,757 cells: the echo search held about 6,000 of the 18,748 | not read |
| build/runs/flow/lag8 | the echo lags searched eight at a time in four windows and the slew readings pipelined (the first version of commit 4cb8b5f's RTL), flow/config.mk as try3, NUM_CORES 2 | 15,292 cells after synthesis, 20,068 instances at the end; detailed routing passes with 3483, 292, then 0 violations; setup slack −0.368 ns at the slow library on a new path (doc/notes/flow-word-clock-setup.md), every other figure met; 33:22 of wall time | 3649 for the flow's steps, 3703 with the bench's timing |
| build/exp/u40 | the same RTL, CORE_UTILIZATION 40 and PLACE_DENSITY 0.50 on make's command line, NUM_CORES 2 | 20,234 instances; detailed routing passes with 3612, 247, 93 and 0 violations, 2501 CPU s of it (915 and 950 in the first two passes); 30:39 of wall time | 3327 for the flow's steps (3351 by /usr/bin/time) |
| build/runs/flow/final | commit 9e47c49 (three pipeline steps, doc/notes/flow-word-clock-setup.md), flow/config.mk as try3, NUM_CORES 4 | 15,051 cells after synthesis with 2084 flip-flops, 2091 tie cells, 17,915 instances at the end; detailed routing passes with 3926, 263, 115 and 0 violations; every figure met; 17:56 of wall time | 3175 for the flow's steps (detailed routing 2399, global routing 346, placement 206), 3223 with the bench's timing |

The eight-lag search took the flow's synthesis from 18,748 to 15,051 cells and the run's CPU from 4275 s (commit 22151a4, two cores) to 3649 s (lag8, two cores) and 3175 s (final, four cores, on nearly the same RTL). The lower density of u40 gave 9 % less CPU than lag8 on the same RTL, no fewer violations after the first pass, and a larger die; flow/config.mk keeps 50 % and 0.60. The two run pairs are one sample each and this machine's CPU times move by up to about 14 % between runs, so neither difference below 15 % is firm.

## In the sign-off

CI's budget is now 300 CPU minutes with the faults and under 45 minutes on 8 cores, so the flow bench is declared in signoff/niaplex.toml with the six flow rows. It runs the flow on half of the machine's cores, at most four. Signoff counts it as one of its eight jobs and queues it after the lanes and the deskew benches. Four threads on 8 cores were meant to end it with the lanes, which the CI run below shows they can't, since it starts only as the lanes end; a 2-core machine gives it one thread and is not oversubscribed by it. Its time-out of 180 minutes is meant to cover that one thread sharing a 2-core machine with the rest of the sign-off, about 125 minutes by CI's CPU over two cores, an estimate that no 2-core run has checked.

The layout fault is judged on the flow constraints bench (benches/flow_constraints.py, `make flow-constraints`). It runs the stock flow's synthesis and floorplan alone at NUM_CORES 1, loads 2_floorplan.odb with the slow Liberty and the SDC in OpenSTA, and prints the derate on a register-to-register path (the smaller of late and early, read as the flow bench reads it on the routed layout) and the period of each clock. The project row flow_constraints_derate holds the derate at 5 % or more, and four rows hold the word clocks at 1.333 ns and the gearbox clocks at 0.6665 ns. The locked flow_derate row still judges the routed layout.

| Run | Command and commit | Result | Wall | CPU s |
|---|---|---|---|---|
| build/signoff/niaplex.sim.flow/spec/flow/tt_25c | `signoff sim signoff/niaplex.toml flow --corner tt_25c` on commit e9eedee (RTL and flow/config.mk as 9e47c49), NUM_CORES 4 | setup 0.0156 ns and hold 0.0370 ns at the slow library, setup 0.1583 ns and hold 0.0112 ns at the fast one, 0 route violations, derate 5.00 %, 17,915 instances; detailed routing passes with 3926, 263, 115 and 0 violations, as in build/runs/flow/final | 17:38 (the flow's steps 1030 s) | 2966 (the flow's steps 2919, detailed routing 2265) |
| build/signoff/niaplex.sim.flow_constraints/spec/flow_constraints/tt_25c | `signoff sim signoff/niaplex.toml flow_constraints --corner tt_25c` on commit 3f40d72 | derate 5.00 % (1626.707 against 1549.245 ps late, 80.374 against 84.604 ps early), ck_tx750 and ck_rx750 1.3330 ns, ck_tx1g5 and ck_rx1g5 0.6665 ns | 1:18 | 78 |
| build/faultcopy/build/signoff/niaplex.sim.flow_constraints/spec/flow_constraints/tt_25c | the same on a copy of commit 3f40d72 in build/faultcopy with tests/faults/flow_sdc_no_derate.patch applied | derate 0.00 %, so flow_constraints_derate fails; the periods as without the fault | 1:22 | 83 |

The flow run shared the machine with other work (a load average of 9 to 15). Its steps took 2919 CPU s against 3175 in build/runs/flow/final on the same RTL and settings, 8 % less, which is inside the spread between runs.

## Tie cells

Every flip-flop's unused set pin is held high by its own TIEHI cell, 2090 of them, because the stock floorplan gives each constant pin a tie cell of its own. We tried sharing them. The stock tie repair was skipped (SKIP_REPAIR_TIE_FANOUT 1), and a POST_FLOORPLAN_TCL script put up to eight pins of one register, taken in order of instance name, on each tie cell. That left 262 TIEHI cells and 16,076 instances at the end against 17,915. Note that repair_tie_fanout's -max_fanout option changes nothing in this OpenROAD: with -max_fanout 8 it still inserted 2090 tie cells (floorplan alone, build/exp/tie8).

| Run | Change | Result | Wall | CPU s |
|---|---|---|---|---|
| build/runs/flow/tie_groups | `python3 benches/cpu_time.py run python3 benches/flow_bench.py --out build/runs/flow/tie_groups --cores 4` on commit df4af5f with the shared tie cells | every row met, setup slack 0.0082 ns at the slow library and 0.1581 ns at the fast one, hold 0.0427 and 0.0135 ns, derate 5.00 %; detailed routing passes with 4101, 356, 188, 3, 1, 1 and 0 violations | 19:32 | 3567 (the flow's steps 3520, detailed routing 2763, global routing 363) |

The run took 21 % more CPU than the sign-off run of e9eedee, beyond the spread between runs, and detailed routing needed seven passes instead of four. The shared tie nets run from one flip-flop to the next across rows that are already congested, where a tie cell beside each pin needs almost no wire, so fewer instances did not mean less routing. The change was not kept.

## Not done

Removing the reset from datapath registers, which would drop their tie cells (about 1000 of the 2091), was not tried: it needs the reset test's unknown-output check looked at first.

## Outcome

The flow bench and its fault are in the sign-off. The flow adds about 49 to 61 CPU minutes to CI and the layout fault about 1.5. Of the three ways that this note first listed toward the plan's 10 CPU minutes, a synchronous reset saves only 5 % of the instances (rtl_sync), the smaller echo search took a quarter of the CPU off (lag8, final), and a lower density about a tenth (u40).

## The first CI run with the flow

The clean-clone CI run of commit a0d19ca (8 cores, empty HOME) took 2121 s and 248.4 CPU minutes, of which the flow bench 50.9 (3052 CPU s, 1020 s of wall time at NUM_CORES 4) and its fault 1.2, with every flow figure as in build/runs/flow/final. Signoff gave the flow its slot 14:51 into the sign-off, when the lanes and the deskew benches had freed theirs, and before the model and logic benches, so its place in the queue is signoff's and not the bench's. It ran beside the eight model runs and ended 32:15 in, 4:11 after the last of them. The faults then ran for 110 s and the sign-off ended at 34:05. With four threads the flow is alone on the machine only in those last 4 minutes, so more threads would shorten CI by about 2 minutes at most by this estimate, which no run has checked, at a higher CPU per run; the 4 threads stand, with 9:39 of wall time left under the 2700 s budget. It can't end with the lanes at any thread count, because it can't start before them.
