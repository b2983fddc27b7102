# Duty-cycle error of the 2:1 stage

## Symptom

In the first transmitter cut, even bits left the pad about 72 ps wide and odd bits about 95 ps at tt_25c (PRBS-7, 40 words, 50 ohm to mid-rail and 150 fF on the pad). The bits were still right, but a 0.2 UI duty-cycle error eats straight into the lane's eye width.

## Cause

The 2:1 multiplexer (ser_mux2) switched to its even input about 13 ps later than to its odd input. Its tristate branches had 2-fin stacks driving a 10-fin output inverter, so the internal node was slow and its delay followed every small difference between the two branches. The even input also settles only 35 to 50 ps before the rising edge of ck6, because it comes through the 4:2 stage, which is clocked from the first divider, while the odd input is launched a whole phase earlier by its extra latch. In addition, the 2-fin always-on pass gate in clk_buf made ckb lead ck by 3 to 5 ps.

## Fix

The multiplexer branches were widened to 4-fin PMOS and 3-fin NMOS stacks, the pass gate in clk_buf was cut to one fin, and the pre-driver taper was raised to 12/9 and 48/36 fins so that the pad edges stay short behind it.

## Result

| Run (benches/tx_bench.py) | Corner | Spread of the four crossing groups (mean) | Single-bit width at the pad |
|---|---|---|---|
| build/runs/tx/tt_25c/split | tt_25c | 2.8 ps | 0.90 to 1.05 UI |
| build/runs/tx/ss_105c/transient | ss_105c | 5.2 ps, with 18 ps of data-dependent spread in each group | 0.66 to 1.17 UI |

At ss_105c the mean crossings stay within 5.2 ps, but the even path through the multiplexer is still 10 to 15 ps slower on some edges (48-bit run in build/runs/tx/debug_ss_105c) because the even input settles late, and that adds to the data-dependent spread. Moving the 4:2 stage onto a faster clock path should remove it. This has not been done yet.
