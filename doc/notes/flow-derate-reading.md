# Flow bench read a 5 % derate as 4.999 %

## Symptom

The first whole run of the flow bench printed `derate_pct = 4.999` against a row of at least 5 %, with `set_timing_derate -early 0.95` and `-late 1.05` in the SDC (`python3 benches/cpu_time.py run python3 benches/flow_bench.py --out build/runs/flow/try3`, sta_slow.log in that folder).

## Cause

The bench measured the early derate on the first of the worst hold paths with 5 ps of data delay or more, here 12.93 ps, and printed both delays to 0.1 fs. 12.2855 ps against 12.9320 ps is a ratio of 0.94999, so the rounding of the printed delays alone took 0.0007 % off the derate. OpenSTA keeps arrivals in single precision, about 1e-4 ps at these times, so a short path can't give the ratio to better than a few 1e-4 %.

## Fix

The bench now takes, of the 20 worst paths of each kind, the one with the longest data delay (120 ps and 1735 ps at the slow corner in try3), prints the delays to 1e-6 ps and the derate to 0.01 %. Read again on try3's layout with the new reader, the smallest of the four derates was 4.99993 %, printed as 5.00 (build/runs/flow/try3_retime). The signoff sim run of commit 22151a4 printed `derate_pct = 5.00`, and the dropped-derate fault gives exactly 0.
