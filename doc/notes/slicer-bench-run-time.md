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

## One decision a step

ngspice's transient devices are silent, so the 64 decisions of a trim step came out all ones or all zeros except where the input sat on the trip point. There the slicer alternates or drifts (2 to 4 of the 240 steps at each corner gave between 26 and 63 ones), and either answer leaves the code within one step of the trip point. The bench now takes one decision a trim step, after the same two settling edges. One more deck then checks the result of each slicer: the final code must decide 1 and the next code up 0, and the deck runs whichever of the two the search did not try (the code above when it tried both). A slicer that fails the check has its whole search run again with 64 decisions a step and the majority, as the training logic takes it, and the table keeps both searches. The fine residual sweep is 16 decisions each way over 20 mV at the hybrid inputs (1.25 mV a decision) instead of 32 over 30 mV. After a checked search the trip point lies within one trim step of zero, at most 4.4 mV at the hybrid inputs at ff_m20c, so 20 mV still covers it, and the coarse sweep that finds a trip point outside it keeps its 240 mV with 16 decisions each way.

What the bench no longer simulates is the majority over 64 decisions of a step in which the input sits on the trip point, unless the check fails. Such a step can then end one code away from the code that the logic's majority would give. Its residual is still measured by the sweep at the code the bench found, and it stays within one step of zero either way. The longer method is kept behind `python3 benches/slicer.py --full`.

Both methods were run on the same circuit at tt_25c on all 20 samples, the longer one as `python3 benches/slicer.py --corner tt_25c --full` (build/runs/slicer/tt_25c) and the shorter one as `signoff sim signoff/niaplex.toml slicer --corner tt_25c` (build/signoff/niaplex.sim.slicer/spec/slicer/tt_25c), on the circuit and bench of commit 864c4c4 (the longer run also had the CPU-time line of 23ff300). Every one of the 40 codes was the same. The residual offsets differed by at most 0.45 mV, against a tolerance of one sweep step at the slicer input (0.85 mV), and the worst residual was 2.47 mV with the longer method and 2.79 mV with the shorter. Two steps sat on the trip point in the longer run (s01 slicer 0 at code 8 with 32 ones, s16 slicer 1 at code -9 with 34 ones). In the shorter run the check of s01 failed on slicer 0, because its single decision at code 8 was 0 with slicer 1 at code 8 and 1 with slicer 1 at code 4, and the sample was searched again with 64 decisions a step. The single decision of s16 gave the majority's answer.

## Cost after the change

The CPU times below are the user and system time of the bench's ngspice processes, which the bench now prints at the end of slicer_table.txt. They were taken on the shared machine with a load of about 15 on 8 cores, as the earlier ones were, two ngspice processes at a time.

| Run | CPU minutes | Samples searched again | Run folder |
|---|---|---|---|
| `signoff sim signoff/niaplex.toml slicer --corner tt_25c` | 5.3 | 1 (s01) | build/signoff/slicer_tt_25c/spec/slicer/tt_25c |
| the same at ss_105c | 4.5 | 0 | build/signoff/slicer_ss_105c/spec/slicer/ss_105c |
| the same at ss_m20c | 4.8 | 0 | build/signoff/slicer_ss_m20c/spec/slicer/ss_m20c |
| the same at ff_m20c | 4.1 | 0 | build/signoff/slicer_ff_m20c/spec/slicer/ff_m20c |
| crossed trim bits (tests/faults/slicer_trim_bits_crossed.patch) at tt_25c | 6.1 | 0 | build/faultcopy/build/signoff/niaplex.sim.slicer/spec/slicer/tt_25c |
| `python3 benches/slicer.py --corner tt_25c --full` | 21.5 | | build/runs/slicer/tt_25c |

The fault was run in a copy of the work tree with the patch applied and the leaves netlisted again. Its worst residual was 31.5 mV against the 10 mV row, so the fault is still caught, and its trim_code_max of 27 misses the new row as well. Nine of its samples needed the coarse sweep.

A sample costs about 12 CPU seconds: seven trim and check decks of about 0.85 s each, and a fine sweep of 5.8 s (the decks of the sample `lane` at tt_25c, run again alone under /usr/bin/time in build/runs/slicer/lane_seed/tt_25c). The source deck of the silent slice takes 6.1 s once a corner, and a search run again with 64 decisions a step about 50 s.

## Still open

At 4.1 to 5.3 CPU minutes a corner the bench is about five times faster than before, but it misses the aim of about 3 minutes. The fine sweep is half of the cost, and one sample in 80 needs a search with 64 decisions a step.
