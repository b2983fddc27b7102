# Start of the lane transient

Symptom. The first lane spent 24 of its 580 bits settling and began from a power-up state forced with `.ic` on the state nodes of the transmit and receive dividers, because the operating point of the whole slice does not converge. A forced state is one that the circuit may never reach on its own.

Cause. The dividers are true single-phase clocked stages. While a divider's clock is low its state node `st` is connected to nothing that drives it, so an operating point has no unique answer there, and the deskew line with no clock sits at its trip point (see the note on the forwarded-clock operating point).

Fix. Every node starts at 0 V and both supplies ramp to vdd in 50 ps with `uic`, with the transmit clock held low and the forwarded clock idling at mid-rail as a silent far end does. The logic levels (codes, txd, the bench drivers' silent level) come up with the supply. After the ramp each divider's `st` floats at 0.24 to 0.30 V, but the precharged node `x` of the same stage sits at 0.96 vdd or more at every corner, so the first clock edge reads the state as low and ck_tx1g5 rises on the first ck_tx6 edge. That is the state the transmit stimulus assumes, and the lane checks it on every run: ck_tx1g5 must rise 50 to 215 ps after ck_tx6 edge 0, and the run fails otherwise.

| Corner | st after the ramp | x after the ramp | ck_tx6 edge 0 to ck_tx1g5 |
|---|---|---|---|
| tt_25c | 0.27 V | 0.68 V | 118 ps |
| ss_105c | 0.26 V | 0.64 V | 167 ps |
| ss_m20c | 0.24 V | 0.66 V | 151 ps |
| ff_m20c | 0.30 V | 0.71 V | 88 ps |

Figures from the transmitter with its replica alone, started as in the lane (build/runs/lane/exp/CORNER/txlow).

Holding ck_tx6 high through the ramp was tried first, so that the clocked pull-up would drive `st` high. At ss_105c the stage's node `y` keeps about 0.33 V from the ramp, the pull-up and pull-down of `st` then both conduct, and `st` sat at 0.44 V until the clock fell. The dividers came up one ck_tx6 period off, and the lane's check caught it (build/runs/lane/exp/ss_105c/txst_750).

The receive dividers start the same way. Their phase only sets where the word boundary falls, which the lane finds by alignment as the logic does.

With nothing left to settle, the transient holds 440 bits: 144 with the far end silent (own data reaches the pad at bit 16, the replica is static until bit 80 and on until bit 144) and 296 far bits, of which 272 to 280 are compared. Run side by side on a fully loaded machine with the same codes at tt_25c, the new transient took 1738 CPU seconds (3.9 a bit) and the old 580-bit transient 2393 CPU seconds (4.1 a bit), in build/runs/lane/hand2/tt_25c and build/runs/lane/old/tt_25c. On a quiet machine the new one took 1274 CPU seconds (2.9 a bit, build/runs/lane/hand/tt_25c).
