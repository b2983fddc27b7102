# Serialiser 2:1 stage misses its setup time with doubled wires

## Symptom

With every wire load doubled, the lane and the model's doubled stage stopped at ss_105c and ss_m20c in the short transmitter deck, with "dq does not carry the own bits in the window". The 2:1 stage took some of its even and odd bits wrong. The serialiser timing bench below repeats it on the circuit as it was: at ss_m20c with doubled wires, 9 of 35 even bits and 8 of 35 odd bits were taken wrong with 28.8 ps of setup left, and dq differed from the own bits in 15 of 63 places at best.

## Cause

The first divider (Xdiv1) was clocked from ck6, behind the ck6 buffer. The 4:2 stage's bits therefore changed a divider, a clk_buf and a latch-and-mux delay after each ck6 rise, and the 2:1 latches (Xl6_e, Xl6_o0) close on the next ck6 rise. That path grows faster with the corner and the wire load than the period allows. At ss_m20c its shortest case left 62 ps of setup as drawn and 29 ps with doubled wires, which is less than the latch needs there (the lane's note on the doubled-wire stop gives the mechanism at the latch's inner node). At ff_m20c the same path left 50 ps of hold, so the change sat late in the ck6 period at every corner.

## Fix

Xdiv1 now takes ck_tx6 itself, and the 2:1 stage's clock passes a second clk_buf (Xbuf6e) ahead of Xbuf6. The 4:2 bits now change 29 to 73 ps after the ck6 rise before the one that takes them, with the worst setup and hold close to equal at ss_105c with doubled wires. Xbuf6e is an unchanged clk_buf, so no leaf changed. Its yb output drives only its wire. The new nets ck6e and ck6eb carry 1 fF of wire each, and ck_tx6 carries 1 fF for the branch to the divider.

Moving the clocks moves four other things.

- ck_tx1g5 now leaves ck_tx6 one clk_buf earlier, 79 to 153 ps as drawn and up to 200 ps with doubled wires (was 90 to 180 and 219 ps). The lane's start window now ends at 220 ps, halfway between the latest correct start and the fastest wrong one (245 ps at ff_m20c). The transmit stimulus keeps its txd edges at the same times, with the nominal insertion at 110 ps and the launch delay at 90 ps.
- dq leaves ck_tx6 one clk_buf later, 48 to 110 ps over the corners and wire scales (36 to 61 ps before, where it was measured). The model's own-pulse decks copy the new clocking, including the divider on ck_tx6, and now run two UI after the window of their last rise, because dq comes more than one UI after its ck_tx6 edge at ss_105c with doubled wires. A unit test compares the copy with the serialiser line by line.
- The own forwarded-clock driver needs two more inversions to stay on the data edges (below).
- The pad edges move about 18 ps later at tt_25c, so the transmit stimulus now puts the first own bit at the pad 128 ps after its ck_tx6 edge (was 110 ps).

## Setup and hold

Setup is the time from a change of the even or odd bit to the ck6 rise that closes its latch, and hold the time from the ck6 rise before it to the change, both at vdd/2 and at the worst of 35 captures (64 own PRBS-9 bits, started as in the lane). The run also counts the bits that each latch took wrong, checks the lane's start window of ck_tx1g5 and reads the own bits at dq. The ck6 column is the delay from the ck_tx6 edge to ck6.

| Corner | Wires | Setup even (ps) | Hold even (ps) | Setup odd (ps) | Hold odd (ps) | Wrong bits (even, odd) | ck6 (ps) | ck_tx1g5 (ps) | dq bit 0 (ps) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_25c | as drawn | 113.9 | 38.9 | 114.5 | 39.2 | 0/35, 0/35 | 28.4 | 107.5 | 64.0 | pass |
| tt_25c | doubled | 99.4 | 50.4 | 99.9 | 50.7 | 0/35, 0/35 | 35.4 | 135.7 | 76.5 | pass |
| ss_105c | as drawn | 90.5 | 54.2 | 91.1 | 54.4 | 0/35, 0/35 | 38.8 | 153.4 | 88.9 | pass |
| ss_105c | doubled | 66.5 | 72.5 | 67.2 | 72.7 | 0/35, 0/35 | 50.2 | 200.2 | 109.5 | pass |
| ss_m20c | as drawn | 98.6 | 51.0 | 99.2 | 51.3 | 0/35, 0/35 | 35.6 | 138.3 | 81.0 | pass |
| ss_m20c | doubled | 76.8 | 68.4 | 77.4 | 68.6 | 0/35, 0/35 | 45.9 | 180.3 | 99.4 | pass |
| ff_m20c | as drawn | 128.4 | 28.8 | 128.9 | 29.1 | 0/35, 0/35 | 21.6 | 78.8 | 47.7 | pass |
| ff_m20c | doubled | 119.5 | 35.9 | 120.1 | 36.2 | 0/35, 0/35 | 25.9 | 95.3 | 55.5 | pass |

Run: `make serialiser-timing`, which writes this table and results.json to build/runs/serialiser_timing. The same bench run before the ck6 column was added (build/runs/ser_fix2) gave the same figures.

The smallest setup is 66.5 ps (ss_105c, doubled wires) and the smallest hold 28.8 ps (ff_m20c, as drawn). We did not measure how much setup the latch needs. With 39.4 ps it took 9 of 35 even bits wrong at ss_105c with doubled wires (attempt 1 below), and with 52.3 ps none at ss_m20c, so at ss_105c the need lies between 39 and 66 ps.

## Attempts

| Attempt | Clocking | Worst setup, slow corners doubled | Worst hold, ff_m20c | Result | Run |
|---|---|---|---|---|---|
| as it was | Xdiv1 on ck6 | 28.8 ps (ss_m20c), 9 and 8 of 35 bits wrong | 49.9 ps | fails at ss_m20c; ss_105c and tt_25c not run | build/runs/ser_base (ss_m20c and ff_m20c only) |
| 1 | Xdiv1 on ck_tx6, one ck6 buffer | 52.3 ps (ss_m20c), 39.4 ps (ss_105c) with 9 and 6 of 35 bits wrong | 39.2 ps | fails at ss_105c | build/runs/ser_attempt1 |
| 2 | Xdiv1 on ck_tx6, two ck6 buffers | 76.8 ps (ss_m20c), 66.5 ps (ss_105c) | 28.8 ps | passes at every corner | build/runs/ser_fix2 |

Attempt 1 is the plan's fix taken literally. It takes one buffer delay out of the path, 14 to 23 ps, which is not enough at ss_105c, the slowest case. Attempt 2 adds a second buffer to the 2:1 stage's clock, which moves the closing edge later by the same kind of delay, so the gain grows with the corner where it is needed and the hold at ff_m20c stays at 29 ps.

## Forwarded-clock driver

The own forwarded-clock driver (fck_drv) got two inversions in front, a 2/2-fin and a 4/4-fin inverter, to follow the data's new buffer. The note on the forwarded clock's alignment has the sizing steps.

| Corner | Data minus clock at the pads | Duty at the far pad | Run |
|---|---|---|---|
| tt_25c | 2.6 ps (was -2.1) | 49.9 % (was 49.7) | build/runs/ser_fck/tt_25c_b |
| ss_105c | 6.0 ps (was -1.1) | 50.0 % (was 49.4) | build/runs/ser_fck/ss_105c_b |

Command: `python3 benches/fck_drv.py --corner CORNER --out build/runs/ser_fck/CORNER_b`.

## Model bench

The model bench now runs its doubled-wire stage to the end at both slow corners. Runs: `signoff sim signoff/niaplex.toml model --corner CORNER`, copied to build/runs/ser_model/model_CORNER (ff_m20c was not run).

| Corner | Wires | Timing margin | Voltage margin | Eye height | Eye width | Codes (trim0, trim1, rep_str, rep_slew, dsk) | Echo phase | Training |
|---|---|---|---|---|---|---|---|---|
| tt_25c | as drawn | 0.300 UI | 41.2 mV | 120.9 mV | 0.842 UI | -24, -14, 16, 1, 65 | 0.95 UI | passed |
| tt_25c | doubled | 0.266 UI | 31.5 mV | 98.0 mV | 0.775 UI | -26, -15, 16, 1, 65 | 0.91 UI | passed |
| ss_105c | as drawn | 0.265 UI | 28.9 mV | 92.3 mV | 0.817 UI | -26, -14, 15, 1, 46 | 0.09 UI | passed |
| ss_105c | doubled | 0.162 UI | 14.3 mV | 85.3 mV | 0.784 UI | -31, -15, 15, 3, 30 | 0.41 UI | passed |
| ss_m20c | as drawn | -0.542 UI | -34.7 mV | 12.3 mV | 0.351 UI | -28, -15, 15, 0, 50 | 0.15 UI | passed |
| ss_m20c | doubled | 0.243 UI | 22.8 mV | 77.0 mV | 0.767 UI | -31, -16, 15, 1, 48 | 0.49 UI | passed |

At ss_105c with doubled wires the model still does not know the slicer's SR-latch band, so its voltage margin there is too high by up to half of it.

### Timing margin at ss_m20c as drawn

The row fails at ss_m20c as drawn because the training picked rep_slew 0 there, not because of the serialiser. Own data now leave ck_tx6 about 21 ps later, so the lane's echo phase moved from about 0.9 UI to 0.15 UI, and at that phase the slew search picks slew 0. We checked this on the same pulse file (build/runs/ser_model/model_ss_m20c/model/blocks/pulses.json) with the link model and the training outside signoff.

| Codes or training | rep_slew | Timing margin | Echo |
|---|---|---|---|
| fixed codes -28, -15, 15, s, 50 | 0 | -0.542 UI | 49.1 mV |
| | 1 | 0.295 UI | 5.9 mV |
| | 2 | 0.225 UI | 7.3 mV |
| | 3 | 0.082 UI | 23.6 mV |
| trained at echo phase 0.15 UI (the lane's) | 0 | -0.542 UI | 49.1 mV |
| trained at echo phase 0.90 UI | 1 | 0.295 UI | 5.9 mV |

With slew 1 the margin is 0.295 UI, the same as the 0.293 UI of the CI run before this change. The slew search counts decisions after both own edge directions, and from slew 1 to 2 only the rising-edge residual changes sign, so its pick depends on where the own edges fall. The same coin toss gives slew 3 at ss_105c with doubled wires (0.162 UI, where slew 2 would give 0.213 UI). The echo phase is set by the bench's clocks, and the two ends of a real link are mesochronous, so the slew search must work at every phase. The fix belongs to the slew search and is not part of this change.

## Not run

The lane bench was not run, so the doubled-wire lanes' eye height is not measured here. The transmitter block bench (benches/tx_bench.py) and the forwarded-clock bench at ss_m20c and ff_m20c were not run, and the model bench was not run at ff_m20c.
