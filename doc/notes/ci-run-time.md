# CI over 45 minutes

## Symptom

CI must finish in under 45 minutes on 8 cores with the doubled-wire lanes in full. It took 4269 s in the run before the slow-corner work, 5903 s in the run of commit 95553ab and 5199 s in the run of commit d3443c8 (`bash .ci/run` on a clean clone, empty HOME, CI=true, 8 cores, logs under build/signoff/niaplex of the clone). It now takes 2581 s in the run of commit 34c099d and 2664 s in that of 557e187, which changes only documents. It took 1842 s in the run of commit da63d2a and 1770 s in that of 7c935c5.

| Stage | 95553ab | d3443c8 | 01cfb6c | 34c099d | 557e187 | da63d2a | 7c935c5 |
|---|---|---|---|---|---|---|---|
| pytest | 180 s | 199 s | 102 s | 60 s | 62 s | 54 s | 56 s |
| benches | 3795 s, with two extra lanes of `make margins-doubled` beside them | 3752 s | 2202 s | 2041 s | 2027 s | 1503 s | 1588 s |
| faults | 1920 s | 1238 s | 564 s | 474 s | 570 s | 281 s | 122 s |
| whole run | 5903 s | 5199 s | 2873 s | 2581 s | 2664 s | 1842 s | 1770 s |

## Where the time goes

In the run of d3443c8 the benches held about 405 CPU minutes and the faults about 118 (the model bench again at four corners, 92, the slicer bench at four, 18, and the logic bench, 8). That is 65 minutes on 8 cores if every core were busy all the time. The six lanes hold about 200 CPU minutes, one ngspice thread each, at 3.3 to 4.2 CPU s a simulated bit, and a lane takes 32 to 47 minutes of wall time.

signoff runs eight jobs at a time. It started the six lanes and two slicer corners at once, then the other slicer corners and the four deskew corners in the two slots left, two at a time. The model and logic benches waited for the lanes to end and then filled the machine with their worker threads, which slowed the last two deskew corners to 30.5 and 33.2 minutes of wall time for 13 to 16 CPU minutes each. The slicer-then-deskew chain therefore set the stage's end at 62.5 minutes, while the lanes had ended by 47. In the faults the model bench ran two corners at a time in two waves of 8.8 to 13.8 minutes.

## Attempts

| What was tried | Figure | Run or note | Kept |
|---|---|---|---|
| Slicer bench: one decision a step where the transient is noiseless, shown equal on all 20 samples first | 22 to 26 CPU minutes a corner down to 4 to 5 | doc/notes/slicer-bench-run-time.md | yes |
| Lane: step ceiling of 1, 3 and 4 ps, vntol 10 µV, driver legs folded | no saving without moving ck0 by 1.2 to 3.4 ps, or no saving at all | doc/notes/lane-run-time.md | no |
| Lane: BSIM-CMG compiled again from the kit's Verilog-A with `openvaf -O 3` in place of the kit's library | 23.99 CPU s against 24.66 on the model's far deck at tt_25c (3 %); the library is already optimised | /tmp/osdi, outside the project | no |
| Lane: the partner's receiver, the forwarded-clock driver, the neighbours' drivers, the deskew cells, the replica legs and the channel, each taken out of a 48-bit deck | the cost follows the transistor count; the deskew cells are the largest share outside the data path (about a quarter) | doc/notes/lane-run-time.md | nothing to cut |
| Model bench: four decks side by side, further samples two at a time | wall time halved with the same figures | build/runs/w4_tt, build/runs/share3_tt | yes |
| Model bench: further samples share the lane sample's decks | every deck but trips and far: figures move by up to 0.008 UI; deskew decks alone: within 0.0003 UI, same codes, about a fifth of a further sample's deck time | doc/notes/model-bench-samples.md | deskew decks only |
| Logic bench: cases in Verilator, the reference case again in Icarus | 17.9 CPU minutes down to 8.5, same results case for case | doc/notes/logic-bench-run-time.md | yes |
| Trainings of the model and lane benches in Verilator from one shared build | 21.1 to 25.8 CPU s a training down to 4.8 to 5.7, same codes and traces on nine pulse files | doc/notes/training-simulator.md | yes |
| Deskew sweep as four transients of 32 codes side by side | the bench's wall time from 19.5 to 33.2 minutes in CI to about 5 to 13, the CPU about the same | doc/notes/deskew-bench-split.md | yes |
| Block decks through a cache keyed on their content | with the trainings in Verilator, the model bench as drawn from 21.7 to 24.1 CPU minutes a corner down to 11.3 to 13.3, and doubled at ss_105c and ss_m20c from 5.5 to 5.9 down to 0.7; the faults stage from 1238 s down to 564 s, with the replica fault now judged on three corners (doc/notes/model-far-level.md) | doc/notes/deck-cache.md, CI run of 01cfb6c | no, removed since: benches share no results, and a clean-clone CI with it switched off took 229 CPU minutes against 233 |
| Block benches at nice 10 below the lanes; pytest with `--dist worksteal` | lanes end at 17.6 to 21.0 minutes instead of 33 to 37, benches stage 2202 s down to 2041 s; pytest 114 s down to 60 s | CI run of 34c099d against that of 01cfb6c | yes |

## Now

In the run of 34c099d the six lanes held a core each and ended by 21 minutes. The two slots that they left ran the block benches on the two cores left, and the whole machine finished them by 34 minutes. The benches hold about 250 CPU minutes, 31 minutes on 8 cores, so the stage now sits within a few minutes of what the CPU allows. The faults took 474 s, of which the replica fault's three corners in two waves of two held the most.

## Next

The flow and the AMI model must fit under 60 minutes beside this. A further cut would have to come from CPU, not from packing: the lane transients (about 94 CPU minutes, 1.9 to 2.4 CPU s a bit, doc/notes/lane-run-time.md), the model bench's further samples (about 35 CPU minutes) or the deskew bench (about 40).

## CPU

CI must also stay within its CPU budget with its faults (240 CPU minutes then, 300 since the flow went in), because a later machine may have only 2 cores. .ci/run now prints the CPU of each stage, bench and fault from each command bench's own count (benches/cpu_time.py, the README has the table). The first run that printed it, on commit da63d2a, took 231.9 CPU minutes in all: pytest 3.2, benches 198.4 (lanes 89.2, model 64.4, deskew 32.6, slicer 7.8, logic 4.3), faults 29.8 (slicer 13.2, replica 11.9, logic 4.8). That CI still exited 1, because the table looked for each bench's count in run.log, where signoff keeps a command bench's output in command.log. The count was there, and the table now reads command.log. Its unit tests had been written against the same wrong name, so they passed.

| What was tried | Figure | Run or note | Kept |
|---|---|---|---|
| Deck cache removed | benches share no results; the same commit with the cache switched off had taken 229 CPU minutes against 233 | doc/notes/deck-cache.md | yes |
| Replica fault on the one-sample model bench at three corners | 11.9 CPU minutes against about 40 to 52 on the five-sample bench | CI run of da63d2a, doc/notes/model-fault-one-sample.md | narrowed to tt_25c after it |
| Replica and crossed-trim faults on rows at tt_25c alone | faults 29.8 CPU minutes down to 8.8 (replica 2.4, crossed trim 2.7, logic 3.7) | CI run of 7c935c5 | yes |
| Deskew hold per segment from its longest code | 11 % less CPU over the four corners, the same figures within 0.034 ps | doc/notes/deskew-bench-run-time.md | yes |
| Lanes at the worst echo phase and alignment | no extra transient; the model stage 2.4 to 2.9 CPU minutes | CI run of da63d2a, doc/notes/lane-worst-alignment.md | yes |

The run of commit 7c935c5 took 222.0 CPU minutes (pytest 3.8, benches 209.0, faults 8.8), and the run of bbebc5c before it 231.0 with the replica fault alone narrowed. The same benches' CPU moves by up to about 14 % between runs on this machine (the six lanes 89.2 CPU minutes in the run of da63d2a, 101.7 in that of bbebc5c and 100.4 in that of 7c935c5, with the same figures), so a single run's total is good to about that much.

With the IBIS tests and the AMI model in, the run of c267117 took 236.6 CPU minutes (pytest 4.0, benches 222.1, faults 10.2) and 1884 s. The AMI model adds about 3 CPU s to each model bench and the IBIS tests about 40 CPU s to pytest, so most of the rise from 222.2 in the run of 103442d is the spread between runs: the same model decks took 5 to 20 % more CPU. A run of b5bc1dd that shared the machine with a flow run for its first quarter of an hour took 253.1 CPU minutes, so a CI run must have the machine to itself to be measured. Every bench and test now runs numpy's BLAS on one thread (benches/cpu_time.py), because OpenBLAS's idle threads spin on every core after each call: a loop of small matrix products took 5.2 CPU s with the default threads and 0.4 s with one. The flow bench would add about 71 CPU minutes and its fault as much again (doc/notes/flow-run-time.md), so it was not declared then. With 3.4 CPU minutes left under 240, nothing more fitted until the lane's transient or the model bench's samples cost less. Under the budget of 300 CPU minutes the flow bench is declared, and its fault is judged on the short flow constraints bench (doc/notes/flow-run-time.md). The first CI run with both, on commit a0d19ca, took 2121 s and 248.4 CPU minutes: pytest 3.9, benches 234.2 (model 58.3, flow 50.9, lanes 80.4, deskew 31.9, slicer 7.5, logic 3.9, flow constraints 1.3), faults 9.7.
