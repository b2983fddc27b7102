# Flow SDC: a span of slice latencies set each clock against itself at the ports

## Symptom

The first SDC gave every logic clock one source latency with an early and a late value, the earliest and latest over the slice corners (ck_tx1g5 78.8 to 200.2 ps behind ck_tx6, for example). The flow's clock tree step then found hold misses of up to 118.6 ps at the ports, worst at pslverr, and inserted 929 hold buffers without clearing them (`python3 benches/flow_bench.py --out build/runs/flow/try2`, stopped in global routing, log build/runs/flow/try2/work/logs/asap7/niaplex_logic/base/4_1_cts.log). The same SDC set txd and the gearbox crossings against 120 ps or more of skew that no corner has.

## Cause

For a path between two registers on the same clock, OpenSTA removes the early and late latency difference as reconvergence pessimism, because both ends share the clock port. A port path has no such common point: the data leaves a register with the early latency, and the external capture edge takes the late one. An output with a minimum delay of 0 (pslverr on ck_rx750) then needs more than the whole latency spread of hold, 190 ps at ck_rx750. Between two clocks (ck_tx750 launching into ck_tx1g5) there is no common point either, so the word clock's earliest edge met the gearbox clock's latest one, although on the die both come from the same divider chain at the same corner.

Before the clock tree is built, OpenSTA applies no reconvergence removal at all, so the placement repairs also saw the whole spread on every path.

## Fix

The latencies are given for each slice corner, each as drawn and with doubled wires (six sets, from `make flow-clocks`). The flow bench times each set alone against its library corner (ss_105c and ss_m20c against slow, ff_m20c against fast), with single latencies, so only the real skew of that corner is timed. In the flow, which keeps both library corners in one session, every clock takes the ss_m20c latency. The spread of each word clock's lag behind its gearbox clock over all six sets (41.6 to 105.5 ps on the transmit side, 38.2 to 104.9 ps on the receive side) goes into the uncertainty between those two clocks, each way for setup and hold. Port paths do not depend on the absolute latency, because txd, rxd, the APB port and the code outputs are all referred to the clock that times them in the logic.

With this SDC the clock tree step cleared every hold miss with 303 buffers (10.3 ps of hold slack against a margin of 10 ps) in build/runs/flow/try3.
