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

Every figure below names its source: schematic (transistors with junction areas and the stated wire loads, no extraction, because nothing on ASAP7 is drawn) or model (the link model in model/, built from block decks at the same corner). The figures are from the CI run (`bash .ci/run`) on a clean clone of commit cc16bad, whose circuits, benches and logic this commit keeps as they are, with logs in build/signoff/niaplex/spec/BENCH/CORNER. The ranges run over the four corners unless a corner is named.

| Figure | Value | Limit | Source | Bench |
|---|---|---|---|---|
| far-end PRBS-7 bits compared, errors | 280, 280, 280 and 272 bits, 0 errors each (tt_25c/ss_105c/ss_m20c/ff_m20c) | at least 254, none | schematic | lane |
| codes of the lane | from the logic trained on the model at the lane's corner | | model and logic | lane |
| own-signal rejection | 21.8 dB (tt_25c), 26.6 dB (ss_105c), 26.8 dB (ss_m20c), 29.9 dB (ff_m20c) | at least 12 dB | schematic | lane |
| eye height at the slicer input | 136 mV (tt_25c), 121 mV (ss_105c), 112 mV (ss_m20c), 189 mV (ff_m20c) | at least 60 mV at ss_105c and ss_m20c | schematic | lane |
| eye width at the slicer input | 0.92 UI (tt_25c), 0.85 UI (ss_105c), 0.88 UI (ss_m20c), 0.91 UI (ff_m20c) | at least 0.45 UI at ss_105c and ss_m20c | schematic | lane |
| eye height, wire loads doubled | not measured: both lanes stop in the transmitter deck, because the serialiser's 2:1 stage misses its setup time at the slow corners with doubled wires (doc/notes/lane-double-wire.md) | stretch: at least 45 mV | schematic | lane |
| model margins, wire loads doubled | timing 0.27 UI (tt_25c), 0.24 UI (ff_m20c); eye height 101 mV (tt_25c), 130 mV (ff_m20c); not measured at ss_105c and ss_m20c, where the doubled stage stops in the same transmitter deck | stretch: at least 0.15 UI, 45 mV | model | model |
| model against transistors, eye height for the same bits | 2.8 % (tt_25c), 8.3 % (ss_105c), 16.1 % (ss_m20c), 12.6 % (ff_m20c) | at most 20 % | model and schematic | lane |
| energy, with the own forwarded-clock driver | 0.47 pJ/b (tt_25c), of which the forwarded clock takes about 0.18 (benches/fck_drv.py at tt_25c, outside CI) | at most 1.0 pJ/b | schematic | lane |
| timing margin at an estimated 1e-12, worse slicer | 0.23 UI (tt_25c), 0.27 UI (ss_105c), 0.29 UI (ss_m20c), 0.32 UI (ff_m20c); 0.4 ps rms jitter and 1.3 to 1.7 mV rms noise assumed | at least 0.15 UI | model | model |
| training on the model | ends in LOCK at every corner, in 3.5 µs (tt_25c), 3.0 µs (ss_105c), 3.2 µs (ss_m20c), 3.7 µs (ff_m20c) | LOCK (project row); stretch: under 2 µs | model and logic | model |
| residual slicer offset after trim, 20 samples | 2.6 mV (tt_25c), 4.0 mV (ss_105c), 1.9 mV (ss_m20c), 3.7 mV (ff_m20c) | at most 10 mV | schematic | slicer |
| deskew step, range, monotonic | 1.94 ps, 174 ps (tt_25c) to 2.61 ps, 166 ps (ff_m20c) and 1.94 ps, 197 ps (ss_105c); monotonic at every corner | at most 4 ps, at least 45 ps | schematic | deskew |
| ck180 phase error, worst code | 3.1 ps (tt_25c), 5.7 ps (ss_105c), 4.1 ps (ss_m20c), 3.2 ps (ff_m20c) | at most 2 ps (project row, open) | schematic | deskew |
| logic bench: failed checks, calibration-failure cases, unknown outputs after reset | 0, 3, 0 | 0, at least 1, 0 | logic on the model | logic |
| channel loss, pad capacitance, NEXT, FEXT at 6 GHz | 2.51 dB, 150.1 fF, −29.9 dB, −34.1 dB | 2.4 to 2.6 dB, 145 to 155 fF, at least −32 dB, at least −36 dB | channel model | channel, tt_25c |

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in the lane's figures; the model's error-rate figures are estimates with the noise and jitter that they state.

In that CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 4269 s, SIGNOFF OPEN with exit 0) every row of the lane, model, slicer, logic, deskew and channel benches was met at every corner except the project's ck180 phase-error row, which stands on the pending list. The stretch rows with every wire load doubled were printed as not measured at ss_105c and ss_m20c, and the training-time stretch row as missed. All three planted faults (tests/faults/) were caught, each by the bench it aims at: the logic slip by the logic bench, the crossed trim bits by the slicer bench (30.5 mV at tt_25c, 23.2 mV at ss_105c, 24.5 mV at ss_m20c and 40.2 mV at ff_m20c against 10 mV), and the replica-load slip by the model bench, whose timing margin fell to -0.54 UI at every corner with the training ending in FAIL. The model's own-pulse decks now run a case again with a 12- and then a 24-UI window when its response has not died within 6 UI, so the slow replica of that slip is measured at the slow corners instead of stopping the bench (doc/notes/model-fault-not-caught.md).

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
| `make -j2 margins-doubled` | the lane at tt_25c and ff_m20c and the slicer bench at every corner with every wire load doubled, which the sign-off does not run; each run's output and exit code go to build/runs/margins_w2 |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending |

CI took 4269 s (71 minutes) of wall time on 8 cores in that run, against about 30 minutes for the plan: pytest 176 s, the benches 2572 s, and the three faults 1512 s after them. Each of the four lanes as drawn takes about 5 CPU minutes in its model stage and 23 to 26 in its 440-bit transient, and the model bench now runs its stage a second time with the wire loads doubled. The slicer bench takes about 22 to 26 CPU minutes a corner and its fault as much again, two corners at a time, so that fault alone holds the faults stage for about 25 minutes. The deskew bench steps the code in one transient and took 13 to 16 CPU minutes a corner in `signoff sim` runs (doc/notes/deskew-bench-run-time.md). The CI run of the commit before (cc79ba9) ended SIGNOFF FAIL in 7489 s, because four other simulation jobs ran on the same machine beside it and the slicer bench at tt_25c passed its 40-minute limit; with that corner's figures missing, the slicer fault could catch nothing. The earlier landings took 4053 s and 3889 s. The 30-minute aim is not met, and no bench can be cut further without dropping samples, codes or compared bits that the rows need.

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
