# Lane compared the far bits in any word order

## Symptom

A demultiplexer wired backwards would have passed every lane row. The lane's comparison tried three bit orders within each received word (as defined, reversed, and even and odd bits swapped) and kept the one with the fewest errors. Fed 256 bits of PRBS-7 through each of the three wirings, it reported 0 errors for all three.

## Cause

The order search was added while the receive path was first brought up, to find out which way round the demultiplexer came out. It then stayed in the comparison. The logic's receive gearbox takes rxd[0] as the earliest bit and can't undo another order, so only that order is a working slice.

## Fix

The far bits and the own bits are now compared in the one order the slice defines, with rxd[0] the earliest bit of each word, and only the offset is searched. The rx_order figure, which said which order had won, is gone. In the unit tests a PRBS-7 stream read through the reversed and the even/odd-swapped wiring finds no alignment, and even with every search error allowed it still leaves at least an eighth of the compared bits wrong, while the defined order gives none (`python3 -m pytest -q tests/test_measure.py`).

The typical lane compared in the defined order still receives every bit: 280 far bits and 120 own bits with no error (`signoff sim signoff/niaplex.toml lane --corner tt_25c --at wire_scale=1`, run folder build/signoff/niaplex.sim.lane/spec/lane/tt_25c_wire_scale_1.0). The other corners were not run with this change.
