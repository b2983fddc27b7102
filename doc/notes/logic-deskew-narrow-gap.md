# Deskew sweep stepped over narrow failing gaps

## Symptom

On the tt_25c pulse file of the model (build/runs/logic/dev/real_tt2.json, a copy of the model's chain run), the follower's deskew in phase 2 ended in FAIL with cause deskew. The model passes codes 0 to 28, 32 to 87 and 90 to 127, so the gaps are three and two codes wide.

## Cause

A window passes wherever the sample takes a clean copy of some far bit, since the PRBS-7 checker is self-synchronising, so only the spread of the far crossings fails. With little ISI at tt_25c that is one to three codes.

## Attempts

1. Coarse sweep every fourth code: code 28 and 32 both passed and the gap at 29 to 31 was never seen, so no run had a failing code on both sides (train_real2 run, FAIL deskew).
2. Coarse sweep every second code: the same file trained to dsk 60, but in the bench case normal_phase5 (own echo at 0.625 UI and the far data 10.4 ps late) the upper gap was the single code 95 and the sweep passed over it (build/runs/logic/bench_real, FAIL deskew).
3. Sweep every code: every case passed on this file.

## Fix

The sweep visits every code from 0 and stops at the first run that has a failing code on each side, so the deskew step takes about 7 word cycles a code. Both ends of the run are then measured again by walking from two codes inside the run out to the first failing code, because a single noisy code right at the edge could otherwise fail the re-measurement of the run's own end. The deskew steps now take most of the training time, which is over the 2 µs stretch row.
