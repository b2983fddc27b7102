# Niaplex

Niaplex is a simultaneous bidirectional die-to-die data slice for chiplets on a silicon interposer. Both ends send 12 Gb/s NRZ into the same single-ended bump at the same time, and a wide-linear-range replica hybrid takes the own signal out before the slicers. The slice is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and -20 to 105 °C, built in ngspice from xschem leaf cells and SPICE levels.

```
              ck_tx6 (6 GHz)
                 |
 txd[7:0] --> 8:4 --> 4:2 --> 2:1 --> SST driver (50 ohm, 8 legs) ------+---- pad ---- 2 mm line ---- far end
 1.5 GHz                   |                                            |   150 fF            (testbench driver)
                           dq --> replica driver (1/8, str[4:0], slew[1:0])
                                         |                              |
                                  replica load to mid-rail              |
                                         |                              |
                                   2:1 shift to VDD               2:1 shift to VDD
                                         +---> degenerated NMOS pair <--+
                                              (gain 1.0 to 1.6, source peaking)
                                                    |  rxp / rxn
                                       +------------+------------+
                                 StrongARM 0 (trim0)       StrongARM 180 (trim1)
                                       |                         |
                                   1:4 demux                 1:4 demux  --> rxd[7:0], 1.5 GHz
                                       ^                         ^
 ckf_pad --> clock receiver --> deskew line (dsk[6:0]) --> ck0 / ck180 (6 GHz) --> /2 /4 /8

 ck_tx6 --> forwarded-clock driver (50 ohm) --> ckf_out
```

## Results

Every figure below names its source: schematic (transistors with junction areas and the stated wire loads, no extraction, because nothing on ASAP7 is drawn) or model (the link model in model/, built from block decks at the same corner). The figures are from the CI run (`bash .ci/run`) on a clean clone of commit 34c099d, with logs in build/signoff/niaplex/spec/BENCH/CORNER. The commits after it change only documents. The ranges run over the four corners unless a corner is named.

| Figure | Value | Limit | Source | Bench |
|---|---|---|---|---|
| far-end PRBS-7 bits compared, errors | 280, 280, 280 and 272 bits, 0 errors each (tt_25c/ss_105c/ss_m20c/ff_m20c) | at least 254, none | schematic | lane |
| codes of the lane, and its gates | from the logic trained on the model at the lane's corner, which ended in LOCK at an echo phase within 0.009 UI of the run's at every corner | LOCK, codes from the logic, at most 0.05 UI (project rows) | model and logic | lane |
| own-signal rejection | 32.0 dB (tt_25c), 24.6 dB (ss_105c), 26.4 dB (ss_m20c), 30.4 dB (ff_m20c) | at least 12 dB | schematic | lane |
| eye height at the slicer input | 166 mV (tt_25c), 114 mV (ss_105c), 107 mV (ss_m20c), 163 mV (ff_m20c) | at least 60 mV at ss_105c and ss_m20c | schematic | lane |
| eye width at the slicer input | 0.91 UI (tt_25c), 0.85 UI (ss_105c), 0.88 UI (ss_m20c), 0.91 UI (ff_m20c) | at least 0.45 UI at ss_105c and ss_m20c | schematic | lane |
| eye height, wire loads doubled | 83.5 mV (ss_m20c); at ss_105c the lane stopped on its reading of the own bits at the far bump, since mended, and the same transient read again gives 79.4 mV with no bit error (doc/notes/lane-own-bits-late.md) | stretch: at least 45 mV | schematic | lane |
| model against transistors, eye height for the same bits | 3.2 % (tt_25c), 8.2 % (ss_105c), 2.3 % (ss_m20c), 8.0 % (ff_m20c), with the own response taken as a function of the far level (doc/notes/model-agreement-ff.md) | at most 20 % | model and schematic | lane |
| energy, with the own forwarded-clock driver | 0.47 pJ/b (tt_25c) | at most 1.0 pJ/b | schematic | lane |
| timing margin at an estimated 1e-12, worse slicer, worst of five mismatch samples | 0.20 UI (tt_25c), 0.17 UI (ss_105c), 0.017 UI (ss_m20c, on the pending list: an own edge just ahead of the sample shrinks the far signal through the hybrid pair, which is short of current there, doc/notes/model-far-level.md), 0.24 UI (ff_m20c); 0.4 ps rms jitter and 1.3 to 1.6 mV rms noise assumed, and half the slicer's band about its trip taken off | at least 0.15 UI | model | model |
| model margins, wire loads doubled, lane's sample | timing 0.16, 0.10, 0.03 and 0.22 UI; eye height 98, 71, 59 and 108 mV (tt_25c/ss_105c/ss_m20c/ff_m20c) | stretch: at least 0.15 UI, 45 mV | model | model at wire_scale 2 |
| training on the model | ends in LOCK on all five samples at every corner, at rep_slew 1 as drawn, in 3.47 to 3.73 µs | LOCK (project row); stretch: under 2 µs | model and logic | model |
| residual slicer offset after trim, 20 samples | 2.8 mV (tt_25c), 2.2 mV (ss_105c), 2.4 mV (ss_m20c), 3.4 mV (ff_m20c), with the largest band about the trip 0.46 to 1.22 mV | at most 10 mV | schematic | slicer |
| largest trained trim code over the 20 samples | 18 (tt_25c), 23 (ss_105c), 21 (ss_m20c), 15 (ff_m20c) of 32 | at most 24 (project row) | schematic | slicer |
| deskew step, range, monotonic | 1.94 ps, 174 ps (tt_25c), 1.94 ps, 197 ps (ss_105c), 2.53 ps, 180 ps (ss_m20c), 2.61 ps, 166 ps (ff_m20c); monotonic at every corner | at most 4 ps, at least 45 ps | schematic | deskew |
| ck180 phase error, worst code | 3.1 ps (tt_25c), 5.7 ps (ss_105c), 4.1 ps (ss_m20c), 3.2 ps (ff_m20c) | at most 2 ps (project row, open) | schematic | deskew |
| logic bench: failed checks, calibration-failure cases, unknown outputs after reset | 0, 3, 0 | 0, at least 1, 0 | logic on the model | logic |
| channel loss, pad capacitance, NEXT, FEXT at 6 GHz | 2.51 dB, 150.1 fF, −29.9 dB, −34.1 dB | 2.4 to 2.6 dB, 145 to 155 fF, at least −32 dB, at least −36 dB | channel model | channel, tt_25c |

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in the lane's figures; the model's error-rate figures are estimates with the noise and jitter that they state. The margins with every wire load doubled, beside those as drawn, are in the datasheet's margin table.

That CI run (`bash .ci/run` on a clean clone of 34c099d with an empty HOME, CI=true, 8 cores) ended SIGNOFF OPEN after 2581 s: every failing item stands on the pending list. Both doubled-wire lanes printed every figure, with 0 errors over 280 bits, 120 own bits and eyes of 79.4 mV (ss_105c) and 83.5 mV (ss_m20c) against the 45 mV stretch row. All three planted faults were caught: the logic slip by the logic bench (21 failed checks), the crossed trim bits by the slicer bench (37.0 mV residual at ff_m20c) and the replica-load slip by the model bench, whose timing margin fell to −0.54 UI at tt_25c, ss_105c and ff_m20c, the corners that the project row timing_margin_met_corners holds while ss_m20c is open.

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, xschem 3.4, Icarus Verilog 13, Verilator 5, Yosys with read_slang and the ASAP7 kit under `$PDK_ROOT`. The Python packages, cocotb among them, are in requirements.txt. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list, signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics and runs the lane at tt_25c as drawn; it says each stage and the transient's progress in `progress.log` of its run folder (build/signoff/niaplex.sim.lane/spec/lane/tt_25c_wire_scale_1.0), and the rest of its stderr in `command.log` beside it |
| `make check` | the test command: netlists, runs pytest, then `signoff run signoff/niaplex.toml` whole |
| `make hybrid` | the hybrid block bench at all four corners |
| `make logic-lint`, `make logic-synth`, `make logic-bench` | Verilator lint of rtl/, Yosys synthesis with a latch check, the logic bench |
| `make deskew-sweep` | the deskew bench at all 128 codes with every wire load doubled, at every corner |
| `make serialiser-timing` | setup and hold of the serialiser's 2:1 latches at every corner and both wire scales |
| `make idle-power` | the silent slice's supply current by block at every corner, into build/runs/idle_power |
| `make -j2 margins-doubled` | the lane at tt_25c and ff_m20c and the slicer bench at every corner with every wire load doubled, which the sign-off does not run; each run's output and exit code go to build/runs/margins_w2 |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending |

CI took 2581 s (43 minutes) on 8 cores in the run of 34c099d, against 45 minutes for this stage of the plan: pytest 60 s, the benches 2041 s and the three faults 474 s after them. The run of 01cfb6c before it, the same design and benches without the two scheduling changes described below, took 2873 s (pytest 102 s, benches 2202 s, faults 564 s) with the same figures, item for item. A clean-clone run of commit 557e187, which changes only documents, took 2664 s (pytest 62 s, benches 2027 s, faults 570 s) with the same figures, so the run-to-run spread is a few percent and the margin under 45 minutes is small. Where the CPU went in the run of 34c099d, from the benches' own counts:

| Bench | CPU a corner | Wall a corner | Runs |
|---|---|---|---|
| lane | 3.6 to 4.2 min of model stage and 13.9 to 17.3 min of 440-bit transient (1.9 to 2.4 CPU s a bit) | 17.6 to 21.0 min | 6 (4 as drawn, 2 doubled) |
| model, five samples | 13.1 to 14.0 min | 13.2 to 14.0 min, at nice 10 beside the lanes | 4 as drawn |
| model, doubled wires, lane's sample | 0.8 to 0.9 min at ss_105c and ss_m20c, whose decks the doubled lanes left in the cache; 4.4 to 4.5 min at tt_25c and ff_m20c | 2.8 to 4.1 min | 4 |
| deskew | 9.7 to 12.5 min in four ngspice runs side by side, against 8.1 min for the single deck at tt_25c, on a loaded machine (doc/notes/deskew-bench-split.md) | 3.1 to 4.5 min alone (build/runs/deskew_split at tt_25c, build/runs/deskew_split_CORNER at the others), longer at nice 10 beside the lanes | 4 |
| slicer | 3 to 6 min (doc/notes/slicer-bench-band.md) | 3.0 to 5.5 min | 4 |
| logic | not counted in this run; 8.5 min before the trainings and block decks were shared (doc/notes/logic-bench-run-time.md) | 12.1 min, at nice 10 | 1 |

The six lanes are the longest jobs, one ngspice thread each, and signoff runs eight jobs at a time. The other benches lower their own priority by 10 (benches/corner.py), so that the lanes keep a core each and end by 21 minutes, while the two other slots run the rest on the two cores left and the whole machine takes it once the lanes end. In the run of 01cfb6c, where every bench ran at the same priority, the lanes' transients got about 60 % of a core and ended at 33 to 37 minutes, and the benches stage ended with them. The faults run side by side after the benches, each two corners at a time: the logic fault in 1.5 minutes, the slicer fault in two waves of about 3.5 minutes and the replica fault's three corners in two waves.

What changed since the run of d3443c8 (5199 s), with nothing that a row needs dropped:

* The trainings of the model and lane benches run in Verilator from one build shared by every training of the tree, at 4.8 to 5.7 CPU s a training against 21.1 to 25.8 s in Icarus and 35 to 37 CPU s for the build, with the same codes, results and traces on nine pulse files at three corners (doc/notes/training-simulator.md).
* The deskew bench runs its sweep as four transients of 32 codes side by side, with the same delays within 0.006 ps at tt_25c (doc/notes/deskew-bench-split.md).
* In these runs the block decks went through a cache keyed on their content. It has since been removed, because benches share no results and it saved less than the run-to-run spread (doc/notes/deck-cache.md), so every bench and every fault's rerun runs its own decks. The replica fault is now judged on the model bench with the lane's sample alone (doc/notes/model-fault-one-sample.md).
* The block benches run at nice 10 below the lanes, and pytest hands out its tests by work stealing (`--dist worksteal`), which took it from 114 to 60 s, because the deskew bench's tests of 13 to 26 s each had queued on one worker.

With the flow and the AMI model still to come under 60 minutes, the benches hold about 250 CPU minutes, 31 minutes on 8 cores, and the six lane transients about 94 of them (doc/notes/ci-run-time.md). `make lane` writes its progress to progress.log, as the command table says.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, and device symbols in xschem/sym |
| spice/ | the levels above the leaves, the channel and the testbench drivers |
| benches/ | ngspice decks, the lane, model and block bench scripts and the measurement code |
| model/ | the link model |
| rtl/, tb/ | the training logic and its benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, notes on design failures, plots |
| tests/ | unit tests of the model and the measurements, tests/cases/, tests/fixtures/ and the planted faults in tests/faults/ |

The datasheet is doc/datasheet.rst, the logic is described in doc/logic.rst, and the design review with each finding's covering run is doc/design_review.rst.
