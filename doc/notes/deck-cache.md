# Block decks shared between benches through a deck cache

The deck cache has been removed, and every block deck runs again in each bench and in each fault's rerun. Benches share no results, and the cache saved less than the run-to-run spread: the clean-clone CI of the slow-corner work took 1903 s and 229 CPU minutes with it switched off against 1847 s and 233 with it, with the same figures. The rest of this note describes the cache as it was.

## Design

The lane bench and the model bench both run the block decks of benches/characterise.py on the lane's mismatch sample at the same corner, and the texts of those decks are the same in both. Neither bench read the other's results, so every deck of the lane sample ran twice a corner in CI, and the planted-fault stage ran every deck of the model bench again, even those that do not contain the patched cell.

Every deck that characterise.run starts now goes through benches/deck_cache.py. Before a deck runs, the cache forms a sha256 key over everything that can change its result. When build/cache/decks/KEY/ holds a finished entry, its files are copied into the deck's folder, run.sp and .spiceinit are written from the deck's own text as corner.run would write them, and run_deck returns the stored log as if the deck had run. Otherwise the deck runs as before, and the files that the run wrote are stored. A hit counts 0 s in deck_wall_seconds of pulses.json, and its line in the run's notes reads like `far: from the deck cache 2a3960b8ed0fb570, run in 9.9 s`, with the wall time of the run that made the entry. A deck that was run again with half its step (the too-small-step retry) keeps that note on a hit.

An entry is written into a temporary folder beside it, with manifest.json (format, key, sha256 of every file, the original wall time and notes) written last, and the folder is then renamed to the key. On a read, the manifest must parse, name the key and the format, and every file must have its recorded digest. Otherwise the entry is taken as garbled, and the deck runs again and replaces it. A deck that fails (an ngspice error, a failed mismatch check, a time-out) raises before anything is stored. Files left in the deck folder by an earlier run are not stored, since only files that the run created or changed are taken.

Two processes that ask for the same key must not both run the deck. The caller takes an exclusive `fcntl.flock` on build/cache/decks/KEY.lock, looks for the entry, and holds the lock while the deck runs and is stored. A second caller waits on the lock and then reads the entry. The lock is per open file, so the threads of one bench exclude each other as well. A caller holds one lock at a time, so two benches cannot deadlock.

CI starts from a clean clone and nothing under build/ is committed, so each CI run starts with an empty cache. `NIAPLEX_DECK_CACHE=off` switches the cache off and `NIAPLEX_DECK_CACHE=PATH` moves it. tests/conftest.py switches it off, so that no test's fake run is stored in the project's cache.

## The key

| Part | What is hashed |
|---|---|
| deck | the deck's text with every `.include` replaced by the content of the file, recursively, and the absolute paths that remain replaced by the digest of the file they name, or by a mark for the deck's own folder |
| header | part of the deck, so the models file, `.temp`, every `.param` (vdd, res_scale, cap_scale, wire_scale) and signoff's `.option seed` line |
| leaf netlists | part of the deck, from build/xschem or from $SIGNOFF_NETLIST, and the spice/ levels |
| mismatch | the alter lines of the sample, which stand in the deck's control section |
| start-up file | the .spiceinit that corner.run writes, with the OSDI model binary by its digest |
| ngspice | the output of `ngspice -v` (once a process), and any SPICE_ or NGSPICE variable of the environment other than SPICE_USERINIT_DIR |
| format | deck_cache.FORMAT, raised whenever the key or the stored layout changes |

Comment lines and blank lines are dropped and continuation lines joined before hashing. Run-folder paths therefore drop out of the key, as does the `** sch_path` line that xschem writes with the checkout's path, so a copy of the project at another path gives the same keys.

The key is narrowed to the subcircuits that the deck uses. Every top-level line is hashed, but of the `.subckt` definitions only those reached from the deck's X lines, and from the X lines inside each reached definition, are hashed. The slicer trip decks, for example, reach strongarm and sr_latch only, and the deskew deck reaches rxclk, the deskew cells, the forwarded-clock line and the receiver's clock loads but not the replica. A patched cell therefore changes the key of every deck that instantiates it, directly or through another cell, and no other. The narrowing is given up, and every line of every included file is hashed in order, on anything that the reader does not follow: a `.lib` line, `.if` blocks, a subcircuit inside a subcircuit, an include inside a subcircuit, an `.ends` without its `.subckt`, an X line whose cell name is not plain, or a cell that no file defines. An include that can't be found gives no key, and the deck runs without the cache (with a note).

On the netlists of commit f6b787d every deck of characterise.run is read in the narrowed form. With the change of tests/faults/replica_load_unscaled_cap.patch (rep_load) the far, own-pulse and noise decks get new keys, because the front end holds the replica, and the trip and deskew decks keep theirs. tests/test_deck_cache.py checks this on the project's own decks and netlists, and the same on a small netlist of its own.

## Comparison runs

Both runs were made at tt_25c on commit f6b787d, on an empty cache before the first, and every later run of this note on the same commit:

    python3 benches/lane.py --stage model --corner tt_25c --workers 2 --out build/runs/cache_a
    python3 benches/lane.py --stage model --corner tt_25c --workers 2 --out build/runs/cache_b

| Run | Decks from the cache | CPU | Wall |
|---|---|---|---|
| build/runs/cache_a | none (51 entries stored) | 650 s | 311 s |
| build/runs/cache_b | all 51 block decks of the five samples | 147 s | 142 s |

CPU and wall are those of /usr/bin/time on the whole command. What the second run still spends is the transmitter deck, the idle-level decks (which idle_offset runs through corner.run, outside the cache) and the five trainings. The printed figures and codes of both runs are identical line for line apart from bench_cpu_s and bench_wall_s (worst timing margin 0.292 UI, voltage margin 36.1 mV, eye height 107.5 mV, lane codes -13, -6, 16, 1, 66). The five pulses.json files are identical once the runs section and the path of the shared pulse file in the mismatch note are left out, and all 47 waveform files of the decks are identical byte for byte.

Under signoff, the header is signoff's own and the netlist comes from $SIGNOFF_NETLIST (cells.spice in the run folder), so these keys differ from those of the local runs. The model bench at tt_25c was run twice through signoff, each run holding the as-drawn and the doubled-wire points, with the cache as the local runs above had left it:

    signoff sim signoff/niaplex.toml model --corner tt_25c --out build/runs/cache_signoff
    signoff sim signoff/niaplex.toml model --corner tt_25c --out build/runs/cache_signoff_b

| Run | Decks from the cache | CPU | Wall | bench_cpu_s (as drawn, doubled) |
|---|---|---|---|---|
| build/runs/cache_signoff | none (62 entries stored) | 961 s | 484 s | 759 s, 202 s |
| build/runs/cache_signoff_b | all 62 | 183 s | 98 s | 128 s, 52 s |

Both were run under `taskset -c 0,1`, since the bench's command asks for four workers, so their wall times are those of two cores. The figures that the command logs print, the rows' verdicts and the six pulses.json files (without their runs sections) are the same in both runs, and all 58 waveform files are identical byte for byte. The pulse file of the lane sample as drawn is also identical to the one of build/runs/cache_a, so signoff's header gives the same results, but its `.option seed` line and the order of its lines keep it apart in the key. Both runs exit with 1 because the training_time row (pending as training-time) is missed at 3.533 us against 2 us, as in the fresh run, and the ami_agreement row has no bench yet.

## The planted replica fault

To see what the fault stage reuses, the project was copied with its build/ (cache included, as the local runs left it) to build/runs/fault_copy, tests/faults/replica_load_unscaled_cap.patch was applied there and `make netlist` run, and then, in the copy:

    python3 benches/lane.py --stage model --corner tt_25c --workers 2 --out build/runs/fault_rep_load

The coarse and fine trip decks of all five samples and the lane sample's deskew deck came from the cache (11 decks, 130 s of deck time when they ran), and every far, own-pulse and noise deck ran on the patched replica (345 s of deck time). The bench took 461 CPU s and 211 s of wall time, and the fault is still caught: timing_margin_ui = -0.542 against at least 0.15 (voltage margin -121.9 mV, eye height -183.7 mV).

## Expected saving in CI

In the last CI the lanes ran first and the model benches after them. With the cache, the model bench takes from the lane bench's entries:

| Bench run | Decks from the cache | Saving a run (CPU, from the CI table in README.md) |
|---|---|---|
| model, as drawn, 4 corners | every block deck of the lane sample | about 5 min (block decks of one sample) |
| model, doubled wires at ss_105c and ss_m20c | every block deck | about 5 min |
| model, doubled wires at tt_25c and ff_m20c | none, since no lane runs there | none |
| planted fault rep_load, model bench at 4 corners | the trip decks of all five samples and the lane sample's deskew deck | 27 % of the deck time at tt_25c (130 of 475 s in build/runs/fault_rep_load) |
| planted fault of the logic, logic bench | every block deck of its tt_25c characterisation | about 4.6 min (block decks 276 s) |

That is about 30 CPU minutes in the benches, and about 20 of the model fault's 92 CPU minutes, if the copy for the fault stage is taken after the benches, with their build/cache. The order of the benches decides which of two runs at one corner runs a deck and which waits on its lock. Either way a deck runs once. The lane and model benches use signoff's header, and the logic bench the header of benches/corner.py, so the logic bench shares no entries with them. These savings are estimated from the decks' times above and have not been measured in a CI run.
