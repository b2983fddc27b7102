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

## Not done

A lower placement density to cut the first routing pass's violations was started (try4) but not finished, so its effect on detailed routing is not known. The flow and its fault together need about 150 CPU minutes at two cores, far over the CI budget. The flow bench's limit in signoff/niaplex.toml is 120 minutes of wall time.

## Outcome

The flow bench and its planted fault are not declared in the sign-off. Together they would add about 140 CPU minutes to a CI that already takes about 222 of its 240, so the six flow rows and the layout fault stand on the pending list with the figures of the run above, and `make flow-bench` runs the bench outside CI. What would bring a run near the 10 CPU minutes that the plan gives it, none of it tried yet:

- Fewer nets for the router. Every flip-flop has an asynchronous reset, and ASAP7's only such flip-flop has a set pin too, so 1,945 tie cells hold the unused pins. A synchronous reset, where the logic allows it, maps to a plain flip-flop.
- Fewer flip-flops. train_meas holds 1,087 of the 1,950 and 12,244 of the generic cells.
- A lower placement density, so that the first routing pass starts from fewer violations (try4, unfinished).
