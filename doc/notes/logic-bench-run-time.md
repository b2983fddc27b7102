# Logic bench run time

## Symptom

The logic bench took about 18 CPU minutes and 9 minutes of wall time at tt_25c, and CI runs it twice, once for the bench and once for the planted deskew fault. The run before the change (`/usr/bin/time -v signoff sim signoff/niaplex.toml logic --corner tt_25c --out build/runs/logic_before` on commit a73a797) took 1065 s of user and 6 s of system time, and 9:02 of wall time. Its block decks took 263 CPU s (pulses/characterise.log), and its 20 cases, two at a time, took 766 s by cocotb's clock. The normal cases took 47 to 56 s each.

## Cause

Icarus, not Python, held most of a case. One Icarus run of `normal_phase0` took 61.6 CPU s. Under `perf record` (build/prof/p1), 52 % of its samples were in the vvp interpreter and another 25 % in the C++ type checks, string compares and allocation that vvp calls, so the simulator held about three quarters. Python and numpy held the rest, about 12 s. The hottest vvp functions convert vectors to integers and compare them, which is what the for loops of the RTL's combinational blocks (the 32 lags by 16 bits of train_meas, among others) turn into. Which block costs the most was not measured.

In Python, cProfile through cocotb's `COCOTB_ENABLE_PROFILING` (build/prof/p0) showed the model's `Stream.step` once a word at each end as the largest part. The reference case also spent about 4 s in `best_timing`, which takes the model's margins at all 128 deskew codes and computed the same eye for each, because the eye cache was keyed on every code. Every simulator start also imported scipy for one constant, about 0.55 s.

## Fix

The cases now run in Verilator 5.046 with `--timing`, from one build of the bench. The same `normal_phase0` took 9.7 s there, with the same checks, figures and trace word for word. The build costs 55 to 72 CPU s once a run.

Verilator is two-state, so the check that no output is unknown can't fail in it. The reference case therefore runs a second time in Icarus beside the others, and the bench fails unless both runs give the same checks, figures and trace. That run and the plain Icarus reset test keep the four-state checks. It costs about 47 s, which we kept, because it also shows on every run that the two simulators agree.

The model's eye cache is now keyed on the replica codes alone, which is all the eye depends on, and Q is written out in budget.py with a test that holds it to q_of_rate() to the last bit. The bench sizes its workers to the idle cores (at least two), and the block decks get the same count.

`Stream.step` was left as it is. It takes 0.16 to 0.33 ms a word, about 1 s an end for a normal case, and the cheap savings lay in the glue around the sum rather than in it. A different summation could move a decision that sits on the threshold.

## Result

Both runs at tt_25c through `signoff sim` give `failures = 0`, `cal_fail_cases = 3`, `reset_unknown_outputs = 0`, `training_cycles = 2631` and `training_time_us = 3.508`. All 20 cases have the same pass and check count, and their result.json and trace.json files are identical. The pulse files differ only in their run times.

| Run | CPU s (user + system) | Wall time | Block decks, CPU s | Run folder |
|---|---|---|---|---|
| before, Icarus | 1071 | 9:02 | 263 | build/runs/logic_before |
| after, Verilator and the Icarus reference | 514 | 4:30 | 266 | build/runs/logic_after |
| after, deskew fault applied | 432 | 3:44 | 229 | build/faultcopy/build/runs/logic_fault |

The after run was `NIAPLEX_LOGIC_JOBS=2 /usr/bin/time -v signoff sim signoff/niaplex.toml logic --corner tt_25c --out build/runs/logic_after` on commit ec33409, held to two processes because the machine was shared. Of its 514 s, the cases took 104 s by cocotb's clock and the Icarus reference 47 s, and the rest went to the builds, the simulator starts and the reset test. The fault run was the same command on a copy of commit 3972180 with tests/faults/logic_deskew_end_run.patch applied. It gave `logic_failures = 21`: dsk was not centred at both ends of the nine normal and role cases and at the near end of late_far_prbs and both eye-at-end cases. The Icarus reference agreed with Verilator there too, and so did every case when the same copy ran them all in Icarus (`NIAPLEX_LOGIC_JOBS=2 python3 tb/logic_bench.py --simulator icarus --pulses PULSES --out build/runs/logic_fault_icarus` in the copy, with PULSES the fault run's pulse file, 796 CPU s for the cases): the same 21 failed checks, and the same result.json and trace.json for all 20 cases. By its stage report it spent 3 CPU s on the reset test, 55 s on the builds, 229 s on the block decks and 143 s on the cases.

The block decks are now half of the bench, and the fault run characterises the same corner again. Keeping the pulse file between the two runs was not tried.
