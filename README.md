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

Every figure below is from the schematic (transistors with junction areas and the stated wire loads, no extraction: nothing on ASAP7 is drawn). The link model is not built yet, so no figure comes from it. A figure names the run that made it; `build/signoff/niaplex/` holds the logs of the last `signoff run`.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| far-end PRBS-7 bits compared, errors | 280, 0 (tt_25c, ss_105c, ss_m20c); 288, 0 (ff_m20c) | at least 254, none | schematic | lane bench |
| own bits at the far bump (far end silent), errors | 256, 0 at every corner | none | schematic | lane bench |
| own and fewest aggressor transitions | 144 to 148 and 132 to 137 | at least 64 each | schematic | lane bench |
| own-signal rejection | 16.8 dB (tt_25c), 16.6 dB (ss_105c), 15.8 dB (ss_m20c), 17.7 dB (ff_m20c) | at least 12 dB | schematic | lane bench |
| eye height at the slicer input | 148 mV (tt_25c), 67 mV (ss_105c), 86 mV (ss_m20c), 166 mV (ff_m20c) | at least 60 mV at ss_105c and ss_m20c | schematic | lane bench |
| eye width at the slicer input | 0.73 UI (tt_25c), 0.69 UI (ss_105c), 0.75 UI (ss_m20c), 0.83 UI (ff_m20c) | at least 0.45 UI at ss_105c and ss_m20c | schematic | lane bench |
| energy | 0.28 pJ/b (tt_25c) | at most 1.0 pJ/b | schematic | lane bench |
| channel loss, pad capacitance, NEXT, FEXT at 6 GHz | 2.51 dB, 150.1 fF, −29.9 dB, −34.1 dB | 2.4 to 2.6 dB, 145 to 155 fF, at least −32 dB, at least −36 dB | channel model | channel bench, tt_25c |
| deskew step, range, monotonic | 1.70 to 1.85 ps, 177 to 181 ps, yes (tt_25c, ss_m20c, ff_m20c); ss_105c loses the running clock above code 91 (2.76 ps and 151 ps over codes 0 to 91) | at most 4 ps, at least 45 ps, yes | schematic | deskew bench, all four corners |
| hybrid pair gain, bandwidth, CMRR | 1.03 to 1.60, 32 to 53 GHz, 38 to 61 dB | (plan: gain 2, at least 8 GHz) | schematic | `make hybrid`, all four corners |

The lane and deskew figures come from the `lane` and `deskew` benches in the CI run of `signoff run signoff/niaplex.toml` on a clean clone (logs in build/signoff/niaplex/spec/BENCH/CORNER). It ended SIGNOFF OPEN with 14 of 32 items passed and every failing item on signoff/pending.

The lane runs from a power-up state: the operating point of the whole slice does not converge, so the transient starts with the supply on and the dividers set by .ic. Its trim, replica and deskew codes come from a search in the lane script on short transistor decks at the same corner, because the training logic is not built yet. With every wire load doubled (the stretch row) the lane at ss_105c and ss_m20c loses the slicer clock in the deskew line and prints no figures.

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in these figures.

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, xschem 3.4 and the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list, signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics and runs the lane at tt_25c |
| `make check` | the test command: netlists, runs pytest, then `signoff run signoff/niaplex.toml` whole |
| `make hybrid` | the hybrid block bench at all four corners |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending |

CI (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) took 1669 s of wall time for this landing, 27 minutes of it in `signoff run`, which runs the lane six times (four corners and the two doubled-wire runs) side by side.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, and device symbols in xschem/sym |
| spice/ | the levels above the leaves, the channel and the testbench drivers |
| benches/ | ngspice decks, the lane and block bench scripts and the measurement code |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, notes on design failures, plots |
| tests/ | unit tests of the measurements, tests/cases/ and tests/fixtures/ |

The datasheet is doc/datasheet.rst, and the design review with each finding's covering run is doc/design_review.rst.
