# IBIS decks too slow for a unit test

## Symptom

The first cut of ibis/make_ibis.py took about 60 CPU seconds for tt_25c alone, where the test that holds every table against a fresh run has to run all three corners in well under a CPU minute. Timed by hand with `ngspice -b run.sp` in each run folder under build/ibis/tt_25c (first cut, never committed), the I-V deck took 32.7 s, the V-t deck 24.6 s and the C_comp deck 4.8 s.

## Cause

The I-V deck held six pad copies, one per table, and swept each in turn. Every point of every sweep solved all six copies, four of them with a whole SST driver, so the deck evaluated 24 driver sweeps to use 4.

The V-t and C_comp decks used the slice's whole front end at the pad (characterise.front_lines): the replica with its 67 units, load and mid-rail reference, the hybrid pair with its bias, and both slicers with their latches. None of them is on the pad. A transient of one copy over 0.5 ns cost 9.3 s, and half of that was the replica. The V-t deck also ran 1.2 ns of settled level between its rising and falling edges.

## Fix

Each I-V table now has its own deck with its own copy (0.8 s each at tt_25c). The V-t and C_comp decks hold only what is on the pad as the slice connects it: the driver, the pad cell and the hybrid's pad divider with its wire loads. dq is still loaded by the replica's slew cell, which is the replica's only connection to dq. They no longer simulate the replica's legs, load and mid-rail reference, the hybrid pair and its bias, or the slicers. The hybrid pair's gate sits behind the divider's 2k, so the pad does not see it. The edges now come 220 ps apart and each table is 220 ps long.

At tt_25c the whole front end and the pad alone gave C_comp of 237.8 and 237.5 fF driving high, 264.7 and 264.4 fF driving low, and 251.3 and 251.0 fF in tx_idle, and 20 to 80 % times of 10.79 and 10.78 ps rising and 12.37 and 12.34 ps falling (both runs by make_ibis.run_corner into build/ibis/tt_25c, before and after the change, the second with its edges 400 ps apart). The receive model made from the pad alone also meets the slice's own front end on the channel (tests/test_ibis.py, 0.24 % on the pulse's peak).

A 0.5 ps step ceiling in place of 1 ps moved the V-t tables at ff_m20c by at most 1.0 % of the swing, at the steepest point of an edge, and the 20 to 80 % times by at most 0.03 ps (the wave deck of make_ibis.wave_deck run again with the ceiling replaced, build/ibis/step_check). The decks keep 1 ps.

`make ibis IBIS_JOBS=2` now takes 38 CPU seconds for the three corners and the near-pad pulse check, and `python3 -m pytest -q -n 2 tests/test_ibis.py` about 39 CPU seconds.
