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

RESULTS_TABLE

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in these figures.

## Using it

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, xschem 3.4 and the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list, signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics and runs the lane at tt_25c |
| `make check` | the test command: netlists, runs pytest, then `signoff run signoff/niaplex.toml` whole |
| `make hybrid` | the hybrid block bench at all four corners |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending |

CI_TIME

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
