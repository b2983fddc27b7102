# Trainings on the model in Verilator

## Design

The model and lane benches train the logic on the link model once for each mismatch sample, through benches/chain.py and tb/train_on_model.py. Each training used to build the two-end bench in Icarus into its own run folder and took 21 to 26 CPU s on this machine, and CI runs about 50 of them. tb/train_on_model.py now trains in Verilator by default, from one build of the bench that every training on the machine shares as long as the sources are the same. `--simulator icarus` still builds into the run folder and trains in Icarus as before.

The shared build lies in build/sim/train_verilator/KEY under the project root, found from the script's own location, so a copy of the project (a planted-fault run) builds in its own build/. KEY is the first 20 hex digits of a SHA-256 over the following:

| Part | Source |
|---|---|
| sources | the path below the project root and the content of rtl/*.sv, tb/link_end.sv and tb/link_top.sv |
| options | the top level and the build arguments (`--timing`, the 1 ps timescale) |
| toolchain | the first line of `verilator --version`, the cocotb version, cocotb's library folder and the content of cocotb's verilator.cpp |

A patched RTL file therefore gets a build of its own, and an older build stays where it is.

The build is made by tb/logic_run.py shared_build() under an exclusive `fcntl.flock` on KEY.lock beside the folder. Trainings that start together wait on the lock for the first one's build and then find it done. The files are:

| File | Written | Meaning |
|---|---|---|
| KEY.lock | on the first call | the lock, held only while the build is checked or made |
| KEY/built.json | last, after a good build | the key and the build's CPU seconds; a folder without it is removed and built again |
| KEY/failed.txt | when the build fails | the error, with the path of KEY/build.log |

A training that waited for a build that failed stops at once with that build's message (`the shared verilator build ... failed while this run waited for it: verilator build failed, see .../build.log`), and train_on_model.py exits with 2, so the stage fails with the log named. A training that finds an old failed.txt without having waited tries the build again, because the cause may have been passing (a full disk, a killed run). The simulator itself only reads the folder, and every training writes into its own run folder.

## Four-state checks

Verilator is two-state, so two things are lost on the trainings' path. The `near_no_unknown_output` and `far_no_unknown_output` checks of every training can't fail, and a value that Icarus would carry as X through the logic (a register read before its reset, for example) becomes a definite one. We keep the following in its place:

- The Verilator trainings start every variable at a random value with a fixed seed (`+verilator+rand+reset+2 +verilator+seed+7`) instead of zero, so a result that depends on the power-up state is not hidden by a convenient zero and shows in a comparison with Icarus such as the one below. It costs nothing.
- The logic bench's reset test and its Icarus run of the reference case keep the four-state checks on the same RTL and the same two-end bench on every logic bench run, and the reference case must match Verilator word for word (doc/notes/logic-bench-run-time.md).
- `--simulator icarus` reruns any training four-state.

What is not covered is an X that arises only at codes or states that the trainings reach and the logic bench's cases don't. Running each training in Icarus again would cost 4 to 5 times the Verilator training, which is the whole saving, so we did not.

## Comparison

Every pulse file below was trained in both simulators by `build/runs/train_compare/run.sh` and `run_more.sh` (`train_one.sh NAME PULSES SIMULATOR ECHO_PHASE` under `/usr/bin/time -v`, two at a time), and `compare.py` in the same folder compared them. For every pulse file the codes, training_cycles, training_time_us, training_passed and the exit code printed by train_on_model.py are the same in both, and so are result.json (every check and figure) and trace.json. The ff_m20c files were trained at the echo phase of the model bench (0.618062 UI), and their results and traces are also the same as those of the bench's own Icarus trainings in build/runs/model_ff. The others ran at phase 0.

| Pulse file | Corner | Sample | Codes (trim0, trim1, rep_str, rep_slew, dsk) | Cycles | Time (µs) | Verilator, CPU s | Icarus, CPU s |
|---|---|---|---|---|---|---|---|
| build/runs/model_ff/model/blocks/pulses.json | ff_m20c | lane | -10, -5, 18, 1, 74 | 2794 | 3.725 | 5.0 | 25.8 |
| build/runs/model_ff/model_a/blocks/pulses.json | ff_m20c | model_a | -2, -1, 18, 1, 74 | 2794 | 3.725 | 5.1 | 25.1 |
| build/runs/model_ff/model_b/blocks/pulses.json | ff_m20c | model_b | 3, 1, 18, 1, 74 | 2794 | 3.725 | 5.5 | 23.9 |
| build/runs/model_ff/model_c/blocks/pulses.json | ff_m20c | model_c | -5, 0, 18, 1, 74 | 2794 | 3.725 | 5.0 | 24.1 |
| build/runs/model_ff/model_d/blocks/pulses.json | ff_m20c | model_d | -3, -2, 18, 1, 74 | 2794 | 3.725 | 5.6 | 23.7 |
| build/runs/model_ff/model/blocks/pulses.json, phase 0 | ff_m20c | lane | -10, -5, 17, 1, 74 | 2794 | 3.725 | 5.7 | 24.3 |
| build/runs/char_tt_lane/pulses.json | tt_25c | lane | -13, -6, 16, 1, 66 | 2630 | 3.507 | 5.6 | 21.5 |
| build/runs/char_ss_lane/pulses.json | ss_105c | lane | -16, -6, 15, 1, 46 | 2603 | 3.471 | 4.8 | 21.2 |
| build/runs/char_tt_w2_lane/pulses.json | tt_25c, wire_scale 2 | lane | -14, -6, 16, 2, 65 | 2628 | 3.504 | 4.9 | 21.1 |

Every training passed in both simulators. The CPU figures are user plus system time of the whole train_on_model.py process, with the build already made. A Verilator training takes 4.8 to 5.7 CPU s against 21.1 to 25.8 s in Icarus. Before the random start was made the default, the ff_m20c lane sample at phase 0 was trained in Verilator with every variable starting at zero (Verilator's default), at a random value (build/runs/rand_try/seed7) and at one (`+verilator+rand+reset+1`, build/runs/rand_try/ones). All three gave the trace and result of Icarus. The zero run's folder was later overwritten by run.sh.

The shared build cost 35.4 CPU s by its stamp when the first two Verilator trainings of the comparison started together on an empty build/sim (one built while the other waited), and 36.7 s in `build/runs/train_build/run.sh`, which starts four callers of shared_build() together on an empty folder of its own. There one caller built in 19.4 s of wall time at two make jobs, and the other three waited as long for 0.4 to 0.5 CPU s each and returned the same folder. `build/runs/train_build_fail/run.sh` does the same with three callers and a copy of rtl/train_seq.sv with a second `endmodule`. Verilator stopped at the parse in 0.6 s, the builder failed with the build.log path, and the two that waited failed with the message above.

## Runs

| Run | Command | Folder | CPU s | Wall |
|---|---|---|---|---|
| model stage, ff_m20c, Icarus trainings | `python3 benches/lane.py --stage model --corner ff_m20c --workers 2 --out build/runs/model_ff` on a tree of commit 6252ac2 | build/runs/model_ff | 578 | 4:42 |
| block decks, tt_25c, lane sample | `python3 benches/characterise.py --out build/runs/char_tt_lane --corner tt_25c --workers 2 --mismatch-seed lane` | build/runs/char_tt_lane | 122 | 1:03 |
| block decks, ss_105c, lane sample | the same with `--corner ss_105c` | build/runs/char_ss_lane | 131 | 1:10 |
| block decks, tt_25c, wires doubled | the same with `--wire-scale 2` | build/runs/char_tt_w2_lane | 130 | 1:08 |
| model stage, ff_m20c, Verilator trainings | `python3 benches/lane.py --stage model --corner ff_m20c --workers 2 --out build/runs/model_ff_verilator` on an empty build/sim | build/runs/model_ff_verilator | 679 | 5:25 |
| trainings in both simulators | `build/runs/train_compare/run.sh`, then `run_more.sh` | build/runs/train_compare | 260 | 2:21 |
| shared build, four callers | `build/runs/train_build/run.sh` | build/runs/train_build | 38 | 0:19 |
| failed build, three callers | `build/runs/train_build_fail/run.sh` | build/runs/train_build_fail | 1.5 | 0:01 |

The model stage ran from a copy of the tree at commit 6252ac2 (build/src_model), so that the edits to tb/train_on_model.py did not reach its trainings. At two workers it runs the transmitter deck beside the two block decks, and it trains each sample while the next one's decks run, so it had up to three processes at a time.

The model stage with Verilator trainings printed the same figures and codes as the one with Icarus trainings, and its five traces are the same. Each sample trains as soon as its decks are done, so the trainings ran one at a time. The first made the shared build (37.6 CPU s by the stamp) and the other four found it done. By the times of their files the trainings took 3 to 5 s of wall time each, against 15 to 27 s in the Icarus run. Its total rose from 578 to 679 CPU s all the same, because its block decks ran on a machine with a load average of 13 to 19 on 8 cores and took 5.3 minutes against 4.4, so the bench totals don't show the saving, and the trainings were timed on their own above.

In CI the trainings of the model and lane benches take about 50 × 5 CPU s in Verilator instead of about 50 × 23 s in Icarus, and each project tree builds once (the clean tree and the planted-fault copy that runs the model bench), about 14 CPU minutes less in all with the two builds counted.
