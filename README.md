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
                                              (gain 2, source peaking)
                                                    |  rxp / rxn
                                       +------------+------------+
                                 StrongARM 0 (trim0)       StrongARM 180 (trim1)
                                       |                         |
                                   1:4 demux                 1:4 demux  --> rxd[7:0], 1.5 GHz
                                       ^                         ^
 ckf_pad --> clock receiver --> deskew line (dsk[6:0]) --> ck0 / ck180 (6 GHz) --> /2 /4 /8
```

## Results

Every figure below names its source: schematic (transistors with junction areas and the stated wire loads, no extraction, because nothing on ASAP7 is drawn) or model (the link model in model/, built from block decks at the same corner). The figures are from the CI run of `signoff run signoff/niaplex.toml` on a clean clone of this commit, with logs in build/signoff/niaplex/spec/BENCH/CORNER. The ranges run over the four corners unless a corner is named.

| Figure | Value | Limit | Source | Bench |
|---|---|---|---|---|
| far-end PRBS-7 bits compared, errors | 280, 280, 280 and 272 bits, 0 errors each (tt_25c/ss_105c/ss_m20c/ff_m20c) | at least 254, none | schematic | lane |
| codes of the lane | from the logic trained on the model at the lane's corner | | model and logic | lane |
| own-signal rejection | 21.8 dB (tt_25c), 26.6 dB (ss_105c), 26.8 dB (ss_m20c), 29.9 dB (ff_m20c) | at least 12 dB | schematic | lane |
| eye height at the slicer input | 136 mV (tt_25c), 121 mV (ss_105c), 113 mV (ss_m20c), 190 mV (ff_m20c) | at least 60 mV at ss_105c and ss_m20c | schematic | lane |
| eye width at the slicer input | 0.92 UI (tt_25c), 0.85 UI (ss_105c), 0.88 UI (ss_m20c), 0.91 UI (ff_m20c) | at least 0.45 UI at ss_105c and ss_m20c | schematic | lane |
| eye height, wire loads doubled | not measured: both lanes stopped before the transient (doc/notes/lane-double-wire.md) | stretch: at least 45 mV | schematic | lane |
| model against transistors, eye height for the same bits | 2.8 % (tt_25c), 8.2 % (ss_105c), 16.1 % (ss_m20c), 12.3 % (ff_m20c) | at most 20 % | model and schematic | lane |
| energy | 0.29 pJ/b (tt_25c) | at most 1.0 pJ/b | schematic | lane |
| timing margin at an estimated 1e-12, worse slicer | 0.23 UI (tt_25c), 0.27 UI (ss_105c), 0.29 UI (ss_m20c), 0.32 UI (ff_m20c); 0.4 ps rms jitter and 1.3 to 1.7 mV rms noise assumed | at least 0.15 UI | model | model |
| training time on the model | 3.5 µs (tt_25c), 3.0 µs (ss_105c), 3.2 µs (ss_m20c), 3.7 µs (ff_m20c) | stretch: under 2 µs | model and logic | model |
| residual slicer offset after trim, 20 samples | 2.6 mV (tt_25c), 4.0 mV (ss_105c), 1.9 mV (ss_m20c), 3.7 mV (ff_m20c) | at most 10 mV | schematic | slicer |
| deskew step, range, monotonic | 2.01 ps, 174 ps (tt_25c) to 2.64 ps, 166 ps (ff_m20c) and 1.96 ps, 197 ps (ss_105c); monotonic at every corner | at most 4 ps, at least 45 ps | schematic | deskew, by `signoff sim` at each corner (see below) |
| ck180 phase error, worst code | 3.0 ps (tt_25c), 5.8 ps (ss_105c), 4.2 ps (ss_m20c), 3.3 ps (ff_m20c) | at most 2 ps (project row, open) | schematic | deskew, by `signoff sim` at each corner |
| logic bench: failed checks, calibration-failure cases, unknown outputs after reset | 0, 3, 0 | 0, at least 1, 0 | logic on the model | logic |
| channel loss, pad capacitance, NEXT, FEXT at 6 GHz | 2.51 dB, 150.1 fF, −29.9 dB, −34.1 dB | 2.4 to 2.6 dB, 145 to 155 fF, at least −32 dB, at least −36 dB | channel model | channel, tt_25c |

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in the lane's figures; the model's error-rate figures are estimates with the noise and jitter that they state.

In that CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) every row of the lane, model, slicer, logic and channel benches was met at every corner, and every failing item but one stood on the pending list. The exception was the deskew bench, which signoff stopped at its default limit of 30 minutes after 113 to 122 of its 128 codes, on a machine loaded with six lanes and the slicer benches. Its figures above come from `signoff sim` of the same bench at each corner on this circuit (delays equal code for code to the CI run's as far as it got), and the bench now has a 90-minute limit. So that run ended SIGNOFF FAIL on the deskew rows and on the replica-load fault below, which was not yet on the pending list, and this landing's own CI run is the first with the longer limit. Of the three planted faults (tests/faults/), the logic slip was caught by the logic bench (21 failed checks) and the crossed trim bits by the slicer bench (30.5 mV at tt_25c and 23.2 mV at ss_105c against 10 mV, the other corners still running when this was written). The replica-load slip ends the training on the model in FAIL at every corner, so the model bench stops instead of printing a failing margin, which signoff counts as no catch; it stands on the pending list (doc/notes/model-fault-not-caught.md).

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, xschem 3.4, Icarus Verilog 13, Verilator 5, Yosys with read_slang and the ASAP7 kit under `$PDK_ROOT`. The Python packages, cocotb among them, are in requirements.txt. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list, signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics and runs the lane at tt_25c |
| `make check` | the test command: netlists, runs pytest, then `signoff run signoff/niaplex.toml` whole |
| `make hybrid` | the hybrid block bench at all four corners |
| `make logic-lint`, `make logic-synth`, `make logic-bench` | Verilator lint of rtl/, Yosys synthesis with a latch check, the logic bench |
| `make deskew-sweep` | the deskew bench at all 128 codes with every wire load doubled, at every corner |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending |

CI took about 95 minutes of wall time on 8 cores for this landing, against about 30 for the plan: the six lanes take 20 to 28 CPU minutes each (the chain's model stage 3 to 5, the 440-bit transient 23 to 28, about 3.5 CPU seconds a simulated bit under load), the slicer bench 22 to 26 CPU minutes a corner and its fault as much again, and the logic bench and its fault about 12 minutes each. The chain costs less than the transistor code search that it replaced (the search alone was 656 whole-slice bits a lane), but the slicer bench and the three faults added more than that saved. `signoff run` took 3687 s for its benches in that run, 30 minutes of which the deskew bench spent before its time-out.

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
