# Transmit word clock misses setup at the slow library corner

## Symptom

The logic's first run through the flow reported 2399 endpoints with setup violations at floorplan, and a shortest ck_tx750 period of 2703 ps at the slow library corner against 1333 ps (`flow/run_flow.sh build/flow_try1/work 2` on the first SDC, report build/flow_try1/work/reports/asap7/niaplex_logic/base/2_floorplan_final.rpt). Every other clock met its period there or after the clock tree. After the clock tree the worst ck_tx750 path still needed 1896 ps (`python3 benches/flow_bench.py --out build/runs/flow/try3`, 4_cts_final.rpt), 563 ps of negative slack in the flow's own timing.

## Cause

The path runs inside train_meas, from edge_sum and edge_total through the slew readings to result_a, result_b and result_c. For each of the four edges one cycle computes `reading = 2·edge_sum − edge_total`, `apart = base_reading − reading`, a comparison of 2·apart with `base_total + edge_total`, and then adds the marked edges' readings and counts into base_sum, turn_sum and turn_count one after the other. That is a chain of about twelve 11 and 12-bit additions and comparisons, and the accumulation over the four edges is serial as written. At the slow library corner (0.63 V, 100 °C) its data path alone takes 1.7 ns after the clock tree (the register-to-register part of the path in 4_cts_final.rpt, 612 ps to 2323 ps).

The flow can't shorten it by much. The adders were first mapped to ripple chains of full adders (ORFS's stock ADDER_MAP_FILE). Leaving them to ABC took the floorplan's worst ck_tx750 slack from −1370 ps to −735 ps (`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow_exp_nofa NUM_CORES=1 ADDER_MAP_FILE= floorplan`), and config.mk now does that. Repair after the clock tree then gained almost nothing on the path.

## Fix

The RTL now spreads the measuring windows' arithmetic over more cycles (commits 4cb8b5f and 9e47c49). Each step was found by the clock tree step of the flow, run up to `make ... cts` in build/exp, and read with OpenSTA on 4_cts.odb at the slow library.

| Step | Change in train_meas or train_seq | Worst ck_tx750 setup slack after the clock tree |
|---|---|---|
| before | the four edges' readings summed in one cycle | −563 ps (try3 above; −561.5 ps in try2) |
| 1 | readings registered the cycle after the window, with their distance from the kept reading and the two windows' edge count; the next cycle compares, masks and sums them as trees of two levels, and the result follows the window by two cycles | −397.7 ps in the flow's own final report (build/exp/u40, whose RTL also searched the echo lags eight at a time): the path from lag_base through the select of the own history, the aligned shift, the edge masks, a popcount and the accumulator |
| 2 | the own bits registered from the history as it will be in the next cycle (word 0 is own_word, word i the present word i − 1), so the lag_base select sits before the register | −168 ps on the slew pick from the sweep's sums into rep_slew, and −126 ps on the window sums (count, add, clear) (build/exp/fp1) |
| 3 | each word's counts registered in the cycle it arrives and summed in the next (a window's first word starts its sums afresh, so no clear is needed when the next window loads), the window's mode, tag and lag kept when its last word is summed, the result three cycles after the last word; slew_pick compares the signed sums without forming magnitudes, as a tree, and its pick is registered, with the sweep's drain a cycle longer | +126.6 ps at the slow library (build/exp/fp3); with the counts pipelined and the pick registered but not yet rewritten, the pick's path stood at −175 ps (build/exp/fp2) |

Taken in the cycle in which the next window may load its own mode and tag, the copies keep the windows back to back as before. The new slew_pick gave the same code as the old one on 200,000 random sets of sums in Icarus, a third of them in a range of ±6 where ties and zeros abound (a throwaway bench outside the project, /tmp/sp/tb.sv). The known-answer cases of tb/train_meas_cases.py (tests/test_train_meas.py) gave the same readings, marks and sums as before, and two new cases hold the lag windows. The logic bench passed all 20 cases, each window's result three cycles after its last word (`signoff sim signoff/niaplex.toml logic --corner tt_25c` on the RTL of commit 9e47c49: 2805 to 2949 word cycles over the eight arrival phases against 2631 to 2811, most of it the echo search's four windows, doc/logic.rst).

## Result

The flow bench on commit 9e47c49 (`python3 benches/cpu_time.py run python3 benches/flow_bench.py --out build/runs/flow/final --cores 4`) met every row: setup slack 0.0156 ns at the slow library (worst at ss_105c with every wire load doubled), hold 0.0370 ns there, setup 0.1583 ns and hold 0.0112 ns at the fast library, no route violation and a derate of 5.00 %. The 16 ps of setup slack is thin. The flow bench is now in the sign-off, and its signoff sim run of commit e9eedee gave the same figures (doc/notes/flow-run-time.md).
