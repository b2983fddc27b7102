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

Every figure below names its source: schematic (transistors with junction areas and the stated wire loads, no extraction, because nothing on ASAP7 is drawn), model (the link model in model/, built from block decks at the same corner) or routed layout (the logic through the flow). Every row of the specification is in the table, by name. The figures are from the CI run (`bash .ci/run`) on a clean clone of commit a0d19ca, with logs in build/signoff/niaplex/spec/BENCH/CORNER. Against the run of 9e47c49, only three kinds of figure moved: the model's timing margins, now read from one error-rate function (doc/notes/model-error-rate.md), the AMI row, now judged on bits against the whole link model (doc/notes/ami-on-bits.md), and the flow's, now from the sign-off itself, which gave the figures of the run outside CI to the last digit. Every other figure in the table is that run's to the digits shown. The ranges run over the four corners unless a corner is named. Every lane runs at the worst case that its model stage finds: the own echo at the model's worst phase and the own and neighbour patterns aligned against two far bits on the far pattern's worst runs (doc/notes/lane-worst-alignment.md).

| Figure | Rows | Value | Limit | Source | Bench |
|---|---|---|---|---|---|
| far-end PRBS-7 bits compared, errors | prbs_errors_typical, prbs_bits_typical, prbs_errors, prbs_bits | 280, 280, 280 and 272 bits, 0 errors each (tt_25c/ss_105c/ss_m20c/ff_m20c) | at least 254, none | schematic | lane |
| own and aggressor transitions over the compared bits | own_transitions, aggressor_transitions | own 135, 142, 135 and 131; aggressors 135, 132, 135 and 131 (tt_25c/ss_105c/ss_m20c/ff_m20c) | at least 64 each | schematic | lane |
| codes of the lane, and its gates | lane_training_passed, lane_codes_from_logic, lane_echo_phase_agreement (project) | from the logic trained on the model at the lane's worst echo phase, which ended in LOCK within 0.021 UI of the run's echo phase and on the same echo lag at every corner | LOCK, codes from the logic, at most 0.05 UI (project rows) | model and logic | lane |
| worst case reached | lane_worst_case_reached (project) | the model's eye for the run's bits sits −0.3 to 1.1 % above its peak-distortion eye at the run's sampling instants | at most 2 % (project row) | model | lane |
| own-signal rejection | own_signal_rejection | 31.8 dB (tt_25c), 26.7 dB (ss_105c), 27.3 dB (ss_m20c), 28.0 dB (ff_m20c) | at least 12 dB | schematic | lane |
| eye height at the slicer input | eye_height_slow | 124 mV (tt_25c), 94 mV (ss_105c), 72 mV (ss_m20c), 142 mV (ff_m20c) | at least 60 mV at ss_105c and ss_m20c | schematic | lane |
| eye width at the slicer input | eye_width_slow | 0.91 UI (tt_25c), 0.88 UI (ss_105c), 0.89 UI (ss_m20c), 0.90 UI (ff_m20c) | at least 0.45 UI at ss_105c and ss_m20c | schematic | lane |
| eye height, wire loads doubled | eye_height_double_wire (stretch) | 82.3 mV (ss_105c), 74.5 mV (ss_m20c), 0 errors over 280 bits each | stretch: at least 45 mV | schematic | lane |
| model against transistors, eye height for the same bits | model_eye_agreement; model_eye_agreement_double_wire (project, stretch) | 3.8 % (tt_25c), 0.2 % (ss_105c), 8.7 % (ss_m20c), 3.4 % (ff_m20c); 6.1 % (ss_105c) and 5.8 % (ss_m20c) with the wire loads doubled | at most 20 % | model and schematic | lane |
| AMI receive model against the whole link model on 4080 shared bits, the matrix that the model returns against the link model's eye for the same bits, worse of the link model's step and 32 samples a UI | ami_agreement | 0.20 % (tt_25c), 1.42 % (ss_105c), 4.18 % (ss_m20c), 3.10 % (ff_m20c) | at most 5 % | model | model, lane's sample |
| energy, with the own forwarded-clock driver | energy_per_bit | 0.47 pJ/b (tt_25c) | at most 1.0 pJ/b | schematic | lane |
| timing margin at an estimated 1e-12, worse slicer, worst of five mismatch samples | timing_margin; timing_margin_met_corners (project) | 0.26 UI (tt_25c), 0.20 UI (ss_105c), 0.032 UI (ss_m20c, on the pending list: an own edge just ahead of the sample shrinks the far signal through the hybrid pair, which is short of current there, doc/notes/model-far-level.md), 0.27 UI (ff_m20c); read from one error-rate function, in which 1.3 to 1.6 mV rms of noise and 0.4 ps rms of jitter combine as distributions, with half the slicer's band about its trip and half a deskew step at an interpolated code as shifts | at least 0.15 UI | model | model |
| timing margin on the lane's sample alone | timing_margin_lane_sample (project) | 0.28 UI (tt_25c) | at least 0.15 UI (project row, the replica fault's target) | model | model with model_samples 1 |
| model margins, wire loads doubled, lane's sample | timing_margin_double_wire, voltage_margin_double_wire, eye_height_double_wire_model (project, stretch) | timing 0.19, 0.13, 0.063 and 0.24 UI; eye height 98, 71, 59 and 108 mV (tt_25c/ss_105c/ss_m20c/ff_m20c) | stretch: at least 0.15 UI, 45 mV | model | model at wire_scale 2 |
| training on the model | training_passed, training_time (stretch); training_passed_double_wire (project, stretch) | ends in LOCK on all five samples at every corner, at rep_slew 1 as drawn, in 3.74 to 3.90 µs | LOCK (project row); stretch: under 2 µs | model and logic | model |
| residual slicer offset after trim, 20 samples | slicer_residual_offset; slicer_residual_offset_typical (project) | 2.8 mV (tt_25c), 2.2 mV (ss_105c), 2.4 mV (ss_m20c), 3.4 mV (ff_m20c), with the largest band about the trip 0.46 to 1.22 mV | at most 10 mV, and at tt_25c alone in the project row that the crossed-trim fault is judged on | schematic | slicer |
| slicer mismatch samples, threshold sigma of a one-fin device | slicer_mismatch_samples, slicer_mismatch_sigma | 20 samples at 22 mV at every corner | at least 20, at least 22 mV | schematic | slicer |
| largest trained trim code over the 20 samples | slicer_trim_code_max (project) | 18 (tt_25c), 23 (ss_105c), 21 (ss_m20c), 15 (ff_m20c) of 32 | at most 24 (project row) | schematic | slicer |
| deskew step, range, monotonic | deskew_step, deskew_range, deskew_monotonic | 1.94 ps, 174 ps (tt_25c), 1.94 ps, 197 ps (ss_105c), 2.53 ps, 180 ps (ss_m20c), 2.62 ps, 166 ps (ff_m20c); monotonic at every corner | at most 4 ps, at least 45 ps | schematic | deskew |
| ck180 phase error, worst code | deskew_phase_error (project) | 3.1 ps (tt_25c), 5.7 ps (ss_105c), 4.1 ps (ss_m20c), 3.2 ps (ff_m20c) | at most 2 ps (project row, open) | schematic | deskew |
| logic bench: failed checks, calibration-failure cases, unknown outputs after reset | logic_failures, logic_calibration_failure_cases, logic_reset_unknowns | 0, 3, 0 | 0, at least 1, 0 | logic on the model | logic |
| channel loss, pad capacitance, NEXT, FEXT at 6 GHz | channel_loss, channel_pad_capacitance, channel_next, channel_fext | 2.51 dB, 150.1 fF, −29.9 dB, −34.1 dB | 2.4 to 2.6 dB, 145 to 155 fF, at least −32 dB, at least −36 dB | channel model | channel, tt_25c |
| the logic's flow: setup and hold slack at the slow and fast library, route violations, derate | flow_setup_slack_slow, flow_hold_slack_slow, flow_setup_slack_fast, flow_hold_slack_fast, flow_route_violations, flow_derate | setup 0.016 ns (slow) and 0.158 ns (fast), hold 0.037 and 0.011 ns, 0 violations, 5.00 %, all met, on 17,915 instances in 2253 µm² | at least 0 ns, 0, at least 5 % | routed layout | flow, at NUM_CORES 4 |
| the SDC on the logic's floorplan: derate on a register-to-register path, periods of the word and gearbox clocks | flow_constraints_derate, flow_period_ck_tx750, flow_period_ck_rx750, flow_period_ck_tx1g5, flow_period_ck_rx1g5 (project) | 5.00 %; 1.333, 1.333, 0.6665 and 0.6665 ns | at least 5 %; 1.333 and 0.6665 ns (project rows, the layout fault's target) | synthesised netlist and floorplan | flow_constraints |

The lane is a short transient: it proves that the stated number of bits were received without error, not a low error rate. ngspice's devices are silent in a transient, so no noise is in the lane's figures; the model's error-rate figures are estimates with the noise and jitter that they state. The margins with every wire load doubled, beside those as drawn, are in the datasheet's margin table. At ss_m20c the worst case takes the transistor eye from 107 mV at the earlier lanes' phase and patterns (`make lane-nominal`) down to 72 mV. The model bench's own peak-distortion eye there is 53 mV, lower again, because it places the far-end neighbours at their own worst phase as a margin for lane-to-lane skew, which a lane can't reach.

The CI run of a0d19ca (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) ended SIGNOFF OPEN after 2121 s and 248.4 CPU minutes, with every failing item on the pending list. All four planted faults were caught: the logic slip by the logic bench (21 failed checks), the crossed trim bits by the slicer bench at tt_25c (30.7 mV against 10), the replica-load slip by the model bench on the lane's sample alone (−0.5 UI against 0.15) and the derate left out of the flow's SDC by the flow constraints bench (0 % against 5).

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
| `make lane-nominal` | the lane at tt_25c and ss_m20c with the earlier lanes' echo phase and patterns, into build/runs/lane_nominal, each run's output and exit code beside it |
| `make ibis` | writes ibis/niaplex.ibs, the pad's IBIS file, from ngspice at tt_25c, ss_105c and ff_m20c, and at ss_m20c for the ss_m20c receive model (tests/test_ibis.py holds the file against fresh runs in CI) |
| `make ami` | puts the pad's IBIS file, the AMI receive model's library, its two .ami files and the four parameter sets together in build/ami |
| `make flow`, `make flow-bench` | the logic through the stock OpenROAD flow into build/flow, and the flow bench with its six figures into build/runs/flow/bench, as the sign-off runs it; 47 to 61 CPU minutes and 18 to 33 minutes of wall time at four or two cores |
| `make flow-constraints` | the flow's synthesis and floorplan alone, with the derate and clock periods that the SDC sets read in OpenSTA, about 80 CPU s (the layout fault's bench) |
| `make crossings` | each block's shortest bench (slicer, deskew, model, hybrid, transmitter, forwarded-clock driver) at the five crossed corners of benches/corner.py, outside the sign-off, into build/runs/crossings with a table of what each run judged; about 40 minutes of wall time on 8 cores |
| `make flow-clocks`, `make flow-layout`, `make flow-modules` | the slice's clock latencies for the SDC, doc/logic_layout.png from a flow run, and the cells and flip-flops of each logic instance |
| `bash .ci/run` | what CI runs: installs, `make check`, prints signoff/pending and the CPU by stage, bench and fault |

CI must finish in under 45 minutes on 8 cores and within 300 CPU minutes, faults included, because a later machine may have only 2 cores and a landing whose CI passes 120 minutes is lost. .ci/run prints both. Each command bench runs under benches/cpu_time.py, which ends the bench's output with its own CPU seconds (`cpu_s`), and .ci/run adds them up by bench, fault and stage from the command logs; a bench run without that line fails CI. The CPU of the whole run is that of every process that .ci/run waited for, installs included.

The CI run of a0d19ca (clean clone, empty HOME) took 2121 s on 8 cores and 248.4 CPU minutes, with no cache of simulation results:

| Stage or bench | CPU minutes | Runs |
|---|---|---|
| pytest | 3.9 | 1100 tests in 56 s, the IBIS file's fresh ngspice runs among them |
| benches | 234.2, in 2045 s of wall time for the whole sign-off, faults included | |
| lane | 80.4: 12.2 to 14.9 a run, of which the 440-bit transient takes 1.3 to 1.7 CPU s a bit | 6 (4 as drawn, 2 doubled) |
| model, five samples | 10.5 to 11.6 a corner, of which the AMI model's build and bits check take 16 to 17 s | 4 |
| model, lane's sample | 2.6 to 2.9 a corner at wire_scale 2, and 3.1 with model_samples 1 at tt_25c | 5 |
| flow | 50.9, in 17:00 of wall time at NUM_CORES 4 | 1 |
| deskew | 7.2 to 8.6 a corner, in four ngspice runs side by side | 4 |
| slicer | 1.7 to 2.2 a corner | 4 |
| logic | 3.9 | 1 |
| flow_constraints | 1.3 | 1 |
| faults | 9.7, in 110 s of wall time | |
| logic_deskew_end_run | 3.2 | the logic bench |
| slicer_trim_bits_crossed | 2.7 | the slicer bench at tt_25c |
| replica_load_unscaled_cap | 2.6 | the one-sample model bench at tt_25c |
| flow_sdc_no_derate | 1.2 | the flow constraints bench |
| signoff itself and the deck benches | 0.3 | |

The flow bench takes a slot when the lanes and the deskew benches have freed theirs, 14:51 into the sign-off in that run, because signoff queues it after them. It ran beside the model and logic benches and ended 32:15 in, 4 minutes after the last model run, and the faults took the last 110 s. More threads would shorten only those 4 minutes, in which it ran alone, and a thread count can't make it end with the lanes, since it can't start before them. A 2-core machine gives it one thread (benches/flow_bench.py).

The run of 9e47c49, with the same benches but the flow and the fourth fault, took 1749 s and 218.8 CPU minutes, those of c267117 and ea38a84 1884 s and 236.6 and 1855 s and 233.6. With the flow, about 250 to 270 is what to plan with, which a 2-core machine can't finish in 120 minutes: the CPU is to come back from the lane's transient and the logic's size (doc/notes/flow-run-time.md, doc/notes/lane-run-time.md).

The same benches' CPU moves by up to about 14 % from one run to the next on this machine: the six lanes took 89.2 CPU minutes in the run of da63d2a and 101.7 in that of bbebc5c, with the same figures to the last digit. The run of da63d2a took 1842 s and 231.9 CPU minutes with the replica fault at three corners and the slicer fault at four (11.9 and 13.2 CPU minutes). The run of bbebc5c took 1846 s and 231.0 CPU minutes with the replica fault at tt_25c alone (2.6). The six lanes are the longest jobs, one ngspice thread each, and signoff runs eight jobs at a time, so the other benches lower their own priority by 10 (benches/corner.py) and the lanes keep a core each. The faults run side by side after the benches.

What changed since the run of 34c099d (2581 s), with nothing that a row needs dropped. A clean-clone run of 3ae78fa, which changes only documents after it, took 1847 s and 233 CPU minutes with the deck cache, and 1903 s and 229 CPU minutes with the cache switched off, with the same figures.

* The block decks no longer go through a cache. Every bench and every fault's rerun runs the decks that it judges, and decks are shared only among the mismatch samples of one model bench run (the deskew and transmitter decks, which the sample does not change, doc/notes/model-bench-samples.md). The cache had saved less than the spread between runs (doc/notes/deck-cache.md).
* The replica fault is judged on the project row timing_margin_lane_sample, the model bench on the lane's sample alone (`at = { model_samples = 1 }`), instead of the five-sample bench at three corners, which took about 40 to 52 CPU minutes. The one-sample bench gives the lane sample's codes and figures of the five-sample bench exactly at tt_25c (doc/notes/model-fault-one-sample.md). It no longer simulates the four further samples, which the five-sample bench still does for every other model row. The row now holds tt_25c alone, which took the fault from 11.9 CPU minutes in the run of da63d2a to 2.4 in that of 7c935c5, and the one-sample points of the benches stage from three to one. The crossed-trim fault is judged the same way on the project row slicer_residual_offset_typical, the locked residual-offset row at tt_25c alone, which took it from 13.2 CPU minutes at four corners to 2.7. It took every corner to 23 to 37 mV against 10 in the run of da63d2a, and the locked row still holds every corner.
* The deskew bench holds each segment of 32 codes for the even count of clock periods that its longest code needs, from a short run of that code, instead of the slowest corner's 10 everywhere (doc/notes/deskew-bench-run-time.md). At tt_25c it gives the same figures within 0.01 ps in 15 % less CPU. It no longer simulates the idle clock after each code's ck180 rise.
* The lanes run at the worst case at no extra transient cost. The lane's model stage, with its alignment search and, at some corners, a second training, took 2.4 to 2.9 CPU minutes, and the rest of the lane's Python about 15 CPU s.

The lane's transient is still at 1.3 to 2.0 CPU s a bit over the recent CI runs (1.3 to 1.7 in that of a0d19ca) against the 1 s that the plan aims at (doc/notes/lane-run-time.md has the attempts), and it is where CPU must come from before anything is added to CI. `make lane` writes its progress to progress.log, as the command table says.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, and device symbols in xschem/sym |
| spice/ | the levels above the leaves, the channel and the testbench drivers |
| benches/ | ngspice decks, the lane, model and block bench scripts and the measurement code |
| model/ | the link model |
| ami/ | the AMI receive model, its .ami file, its generator and the parameter sets of the four corners |
| ibis/ | the pad's IBIS file and its generator |
| flow/ | the OpenROAD flow's configuration, SDC and script for the logic |
| rtl/, tb/ | the training logic and its benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, notes on design failures, plots |
| tests/ | unit tests of the model and the measurements, tests/cases/, tests/fixtures/ and the planted faults in tests/faults/ |

The datasheet is doc/datasheet.rst, the logic is described in doc/logic.rst, and the design review with each finding's covering run is doc/design_review.rst.

## AMI receive model

The package team starts from the IBIS file. `make ami` places ibis/niaplex.ibs in build/ami beside the library, the .ami files and the parameter sets, because a tool resolves the names under [Algorithmic Model] against the folder of the .ibs. The receive model niaplex_pad_receive names niaplex_rx.ami, whose Corner values are tt_25c, ss_105c and ff_m20c (typ, min, max), and niaplex_pad_receive_ss_m20c names niaplex_rx_ss_m20c.ami, whose every column is ss_m20c. A tool applies the reserved Rx values of the .ami at its corner, never those that AMI_Init returns. These commands open build/ami/niaplex.ibs in pyibis-ami, take the model's library and .ami from it, and run AMI_Init on a channel given as a CSV file with one column per column of the impulse matrix:

```
python3 -m pip install pyibis-ami==10.1.0
make ami
python3 -c "import sys, numpy; sys.path[:0] = ['benches', 'ami']; import ami_check; library, ami = ami_check.ibis_files('build/ami/niaplex.ibs', 'niaplex_pad_receive'); ui = 1 / 12e9; r = ami_check.run_model(library, numpy.loadtxt('channel.csv', delimiter=',').T, ui / 32, ui, 'tt_25c', 'build/ami', ami); print(r['message'], r['values'])"
```

Give ss_105c or ff_m20c in place of tt_25c, or niaplex_pad_receive_ss_m20c with ss_m20c. channel.csv holds impulse responses in V/s at 32 samples a UI, one row per sample: the far channel to the near pad, the crosstalk of n1a, n1b, n3a and n3b there, and the own driver's path to the near pad from its data edge. `r["matrix"]` holds the columns at the slicer input, `r["values"]` the reserved values that pyibis-ami's AMIParamConfigurator reads from the .ami at the corner's IBIS column, as a tool does, with the replica codes, and `r["returned"]` what AMI_Init returned. run_model builds pyibis-ami's initializer itself, because get_init leaves num_aggressors at 0, and it raises on the failure message of AMI_Init, whose return value pyibis-ami drops.

A tool that passes no aggressor columns, as pyibis-ami's get_init does, can't carry the own echo, because the own driver's path to the near pad is one of the columns. The model then fails and zeroes the matrix, so such a tool shows a shut eye rather than the bare channel. The datasheet's section on the AMI receive model gives the columns, the parameters, the own column's linear stand-in for the far level and the agreement with the link model.
