# Own echo did not superpose from one isolated pulse

## Symptom

The first own-pulse decks of the link model (benches/characterise.py, tt_25c, build/runs/model/char_tt of the first cut) took the own response as half of an isolated one over zeros, and the centre of the own signal as the zero level plus the sum of that pulse over every lag. At rep_str 18, rep_slew 3 that put the centre at +17 mV, while a direct run (build/runs/model/proto/mini_18_3) settled at -10.5 mV for zeros and -20.6 mV for ones, a centre of -15.5 mV. The model then saw a 33 mV offset on both slicers after a trim with both ends silent, which the transistors do not have.

## Cause

The replica's rising edge at the hybrid is slower than the pad's, while its falling edge matches (the replica node still rises about 10 ps late after the legs were grouped, see the note on the subcircuit multiplier). Every rising transition therefore leaves a positive residual of about 60 mV that decays over a UI or so, and a falling transition leaves almost none. An isolated one holds one edge of each kind, so half of it is neither the response to a +1 symbol nor to a -1 symbol, and its sum over lags measures the edge glitch instead of the settled swing.

## Fix

Each own-pulse deck now sends an isolated one and then goes to ones for good. The rising step comes from the last rise, the falling step from the isolated one less the rising step, and the model keeps their odd half as the pulse (scaled by the symbol) and their even half as an edge term that every transition adds whatever its direction. The centre comes from the settled zero and one levels. The worst case of the own signal over symbol sequences is found by a two-state search over the lags (model/budget.py, own_extremes), so the one-signed edge term is counted once. With this the centre at rep_str 8 to 24 lies within 1 mV of the silent level, and the offset trim done with both ends silent holds when the own driver runs.
