# Trip deck stops on a too small time step at ff_m20c

## Symptom

With the new SR latch and the five mismatch samples of the model bench, the bench stopped at ff_m20c in the coarse trip deck of sample model_a: "Timestep too small; time = 3.10167e-09, timestep = 1e-23: trouble with node ck0" (`signoff sim signoff/niaplex.toml model --corner ff_m20c --at wire_scale=1 --out build/pre/model_ff_m20c`, on commit 7026c32). The lane's sample at the same corner had passed, and so did every sample at the other corners.

## Cause

The solver gave up on a fast edge. The deck is the one of doc/notes/slicer-sr-latch-band.md, a ramp at the slicers' input and the real 6 GHz clock, with a largest step of 8 ps. Run again by hand in /tmp with `.options method=gear` it stopped at the same time, now on the latch's inner node xsr1_m32.s, and with the first step at 0.1 ps in place of 0.2 ps on ck0 again. With the largest step at 4 ps or 2 ps it ran to the end. The sample's mismatch only sets where the edge falls, so another sample or corner can meet the same thing.

## Fix

A block deck whose transient stops with "Timestep too small" now runs once more with the largest step of its tran line halved, and the bench says so on stderr and in the deck's notes (benches/characterise.py, run_deck). Any other failure, and a second failure, still stop the bench. The same trip decks of sample model_a at ff_m20c then ran to the end, with the first coarse deck run again (`python3 benches/characterise.py --out build/runs/tripfix/ff_a --corner ff_m20c --mismatch-seed model_a --trips-only`), and gave bands of -0.91 to 0.98 mV. Unit tests in tests/test_characterise.py cover the halved line, the retry, a failure of another kind that is not retried, and a retry that fails too.
