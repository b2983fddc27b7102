# Slicer mismatch bench takes over ten times its CPU budget

## Symptom

The plan gives the slicer bench 2 CPU minutes a corner. The first complete runs under signoff (`signoff sim build/try/slicer.toml slicer --corner CORNER`) took 11 to 13 minutes a corner on two ngspice processes, about 22 to 26 CPU minutes, on a machine shared with other runs.

| Corner | Wall time, s | Run folder |
|---|---|---|
| tt_25c | 719 | build/runs/slicer/signoff_tt_25c |
| ss_105c | 653 | build/runs/slicer/signoff_ss_105c |
| ss_m20c | 773 | build/runs/slicer/signoff_ss_m20c |
| ff_m20c | 673 | build/runs/slicer/signoff_ff_m20c |

## Cause

Every sample simulates what the training logic does: six steps of 64 decisions for both slicers at once, then an up and down ramp of 32 decisions each way, about 470 periods of the 6 GHz clock. One sample holds 84 BSIM-CMG devices (the hybrid pair and its bias, both StrongARMs and SR latches, the clock splitter and the pad clamps), and each period costs about 0.11 CPU seconds. Twenty samples therefore need about 1000 CPU seconds whatever the deck looks like.

## What was tried

| Change | Sweep of one sample (101 periods) | Trip points | Run folder |
|---|---|---|---|
| largest step 1 ps | 49 s | 15.430, 15.424 mV | build/runs/slicer/check/speed/1p |
| largest step 3 ps | 19 s | same within the ramp step | build/runs/slicer/check/none |
| largest step 6 ps | 12 s | 15.430, 15.424 mV | build/runs/slicer/check/speed/6p |
| largest step 10 ps | 12 s | 15.429, 15.424 mV | build/runs/slicer/check/speed/10p |
| 6 ps with method=gear | 13 s | 15.430, 15.423 mV | build/runs/slicer/check/opt/gear |
| 6 ps with trtol=20 | 14 s | 15.430, 15.424 mV | build/runs/slicer/check/opt/trtol |

The bench uses a 6 ps largest step, because the solver already takes small steps at every clock and regeneration edge and larger steps gain nothing. Four samples in one deck took 4.8 times as long as one (build/runs/slicer/proto), so the samples run as separate decks, two at a time.

## Still open

The residual offset, sample count and sigma rows are met, but the budget is not. The majority of 64 is not idle work in simulation: 2 to 4 of the 240 steps at each corner gave between 26 and 63 ones, where the input sat on the trip point.
