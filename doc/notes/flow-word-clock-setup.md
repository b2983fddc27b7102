# Transmit word clock misses setup at the slow library corner

## Symptom

The logic's first run through the flow reported 2399 endpoints with setup violations at floorplan, and a shortest ck_tx750 period of 2703 ps at the slow library corner against 1333 ps (`flow/run_flow.sh build/flow_try1/work 2` on the first SDC, report build/flow_try1/work/reports/asap7/niaplex_logic/base/2_floorplan_final.rpt). Every other clock met its period there or after the clock tree. After the clock tree the worst ck_tx750 path still needed 1896 ps (`python3 benches/flow_bench.py --out build/runs/flow/try3`, 4_cts_final.rpt), 563 ps of negative slack in the flow's own timing.

## Cause

The path runs inside train_meas, from edge_sum and edge_total through the slew readings to result_a, result_b and result_c. For each of the four edges one cycle computes `reading = 2·edge_sum − edge_total`, `apart = base_reading − reading`, a comparison of 2·apart with `base_total + edge_total`, and then adds the marked edges' readings and counts into base_sum, turn_sum and turn_count one after the other. That is a chain of about twelve 11 and 12-bit additions and comparisons, and the accumulation over the four edges is serial as written. At the slow library corner (0.63 V, 100 °C) its data path alone takes 1.7 ns after the clock tree (the register-to-register part of the path in 4_cts_final.rpt, 612 ps to 2323 ps).

The flow can't shorten it by much. The adders were first mapped to ripple chains of full adders (ORFS's stock ADDER_MAP_FILE). Leaving them to ABC took the floorplan's worst ck_tx750 slack from −1370 ps to −735 ps (`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow_exp_nofa NUM_CORES=1 ADDER_MAP_FILE= floorplan`), and config.mk now does that. Repair after the clock tree then gained almost nothing on the path.

## Fix

Not made, because the fix belongs to the RTL. The readings of all four edges can be registered in the cycle after the window ends, and the sums formed in the next one, so that result follows finishing by two cycles instead of one. The registered copies must be taken before the next window clears edge_sum, edge_total, lag_bits and the lag sums and loads a new window_mode and tag, which can happen in that same cycle. The summing over the four edges can also be made a tree. The logic bench and the model and lane benches, which all train through this logic, would need to run again.

Until then flow.setup_slack_slow_ns stays on the pending list. The flow bench gives −0.563 ns at every slow slice corner, the same path being the worst at each (`signoff sim signoff/niaplex.toml flow --corner tt_25c` on commit 22151a4, build/signoff/niaplex.sim.flow/spec/flow/tt_25c). The hold slacks, the fast corner's setup slack, routing and the derate are judged as they are.
