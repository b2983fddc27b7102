# Replica rising edge late and slow

## Symptom

The link model found that every rising own transition left 40 to 60 mV at the slicer input that decayed over about a UI, while a falling one left almost nothing (see the notes "Own echo did not superpose from one isolated pulse" and "Model timing margin closed by the residual echo"). The replica check confirms it at every corner. It now sends an isolated rising and falling own edge ahead of its PRBS and reports the worst own signal at the slicer input over every symbol sequence and phase, as a term of the half eye. On the replica as it was (build/runs/replica/base), the term was 40 to 51 mV and the best slew code was always 3, the end of the range.

| Corner | Best str, slew | Half-eye term (mV) | Rejection (dB) | Pad rise / fall (ps) | Replica rise / fall (ps) |
|---|---|---|---|---|---|
| tt_25c | 17, 3 | 41.8 | 16.8 | 51.5 / 47.2 | 60.7 / 49.8 |
| ss_105c | 16, 3 | 30.6 | 16.4 | 67.1 / 63.7 | 78.7 / 65.7 |
| ss_m20c | 16, 3 | 36.0 | 15.8 | 61.7 / 56.8 | 75.5 / 60.1 |
| ff_m20c | 19, 3 | 51.0 | 17.4 | 41.0 / 36.7 | 47.3 / 39.2 |

Delays run from dq through its mid level to the 50 % point of each node, and the half-eye term and rejection are from the direct run at the best code. The replica's rising edge took 27 to 48 ps from 20 % to 80 %, against 11 to 20 ps for the pad.

## Cause

The pre-driver was not to blame. At every corner db reached its mid level for a rising replica 4 to 5 ps earlier than for a falling one, and the replica still rose 8 to 15 ps late (build/runs/replica/stages/base_*, best codes at slew 3, times from the start of the dq bit, delay and 20-80 % edge in ps).

| Corner | db for a rise | db for a fall | Replica rise | Replica fall | Pad rise | Pad fall |
|---|---|---|---|---|---|---|
| tt_25c | 37.8, 12.8 | 42.2, 14.6 | 69.0, 35.6 | 58.2, 17.0 | 59.9, 14.8 | 55.7, 17.1 |
| ss_105c | 46.1, 16.8 | 51.6, 20.0 | 86.7, 47.3 | 74.0, 24.2 | 75.5, 19.7 | 72.2, 22.8 |
| ss_m20c | 42.9, 14.1 | 47.7, 16.2 | 83.7, 43.2 | 68.4, 21.4 | 70.1, 18.6 | 65.2, 21.3 |
| ff_m20c | 32.5, 10.7 | 36.2, 11.6 | 55.8, 27.2 | 47.8, 12.4 | 49.5, 11.2 | 45.3, 13.1 |

The half-leg nodes of the 36-unit leg were where the edges parted. At tt_25c, str 12, slew 1 (build/runs/replica/base/tt_diag) node a rose in 27.7 ps and node b in 46.4 ps, while both fell in 12.9 ps.

In each half leg the NMOS side had its data device at the output and the enable device at the rail, but the PMOS side had them the other way round. The enable PMOS sat between the output and the node ya under the data PMOS, and ya swings from about 35 mV to vdd on every rising edge. Through the gate of the enable device that swing kicked selb up by 330 mV, and selb is held low only by the one-fin static code gate, which takes several hundred ps to pull it back (190 mV was still left 190 ps after the edge). With selb high the enable PMOS lost most of its overdrive, and the hold-low NMOS of the b half, whose gate is also selb, turned half on and pulled b down. That is why b was slower than a. On a falling edge selb is kicked down instead, which only turns those devices harder off, so the falling edge was clean.

Grouping the units into weighted legs made this worse. The code gates stayed unit size while the devices on sel and selb grew by the weight, so the 36-unit leg recovered 36 times more slowly than one unit. That is where the 10 ps later rising edge of the grouped legs came from (see the note "Replica looked half as strong in the lane").

## Attempts

1. We swapped the PMOS stack so that the enable device sits at the rail and the data device at the output, as on the NMOS side. selb then sees no data swing (build/runs/replica/a1). At tt_25c the replica rose in 49.2 ps with a 15.7 ps edge and fell in 47.7 ps with 13.7 ps, and the half-eye term fell to 26.4 mV (direct, str 17, slew 1) with 21.2 dB of rejection. The replica now fell faster than the pad (13.7 ps against 16.9 ps) and rose only 1.5 ps after its fall, where the pad rises 4.3 ps after.
2. We made the data NMOS stack 1+1 fins (7.8k, like the 7.4k pull-up). That gave edges equal to the pad's on both sides (build/runs/replica/v1). The lighter db also moved the replica's rise 5 ps ahead of its fall. The first pre-driver NMOS then went from 6 to 3 fins, so n1 falls slowly and only the rising edge is delayed (v2, 2 fins in v3 overshot), and the second-stage PMOS went from 32 to 28 fins for the last picosecond (v4). The replica then rose 3.8 ps after its fall (pad 4.1 ps), with 14.6 and 17.1 ps edges against the pad's 14.8 and 17.1 ps. At tt_25c the half-eye term was 9.8 mV with 26.5 dB (direct, str 16, slew 1, build/runs/replica/v4).
3. The weaker pull-down raised the silent replica node by 13 mV (build/runs/replica/v4/levels), and 50k plus about 7.6k per half leg made the source about 430 ohm. We cut the half-leg resistors from 50k to 46k (400 ohm again), made the hold-low stack 1+2 fins so that a held unit sits at the centre of a following one, and moved mid_ref to 1.13k over 900 ohm (0.44 VDD, still 500 ohm) to put the centre back (build/runs/replica/v6). The edges are those of attempt 2.

## Result

After attempt 3 the best slew code is 1 at every corner and the half-eye term is 7 to 12 mV (build/runs/replica/v6).

| Corner | Best str, slew | Half-eye term (mV) | Rejection (dB) | Pad rise / fall (ps) | Replica rise / fall (ps) |
|---|---|---|---|---|---|
| tt_25c | 16, 1 | 8.6 | 29.1 | 51.4 / 47.2 | 52.6 / 48.5 |
| ss_105c | 16, 1 | 7.3 | 27.1 | 67.1 / 63.7 | 68.4 / 65.0 |
| ss_m20c | 15, 1 | 7.9 | 26.7 | 61.7 / 56.8 | 63.6 / 58.2 |
| ff_m20c | 17, 1 | 11.9 | 26.8 | 40.9 / 36.7 | 41.7 / 38.0 |

At tt_25c the replica node sits at 373.3 to 372.0 mV from str 0 to 31 (373.8 to 376.2 mV before), and at 371.5 mV with rep_en low with no data feed-through. Its source is 397 to 401 ohm with dq high and 403 to 423 ohm with dq low (benches/replica_levels.py, build/runs/replica/v6/levels2). The low side rises with the code because the NMOS stack's small-signal resistance near the low level is above its 7.8k large-signal value. The replica with its load and reference drew 468 µW at tt_25c in the check's pattern.

The link model was run on the final circuit outside sign-off, with its own characterisation and training (benches/chain.py, build/runs/replica/chain_tt and chain_ss). Training chose rep_str 16 and rep_slew 1 at tt_25c and rep_str 15 and rep_slew 1 at ss_105c, the same codes as the replica check. The offset trims came out at -24 and -15 (tt_25c) and -26 and -14 (ss_105c).

| Corner | Own echo term (mV) | Eye height (mV) | Voltage margin (mV) | Timing margin (UI) |
|---|---|---|---|---|
| tt_25c | 12.0 | 124.1 | 43.5 | 0.31 |
| ss_105c | 9.6 | 95.0 | 29.0 | 0.27 |

The echo term was 48.9 mV at tt_25c before, and the timing margin was -0.54 UI. The model was not run at ss_m20c and ff_m20c here.
