# Deskew load weighting

The deskew line is 64 inverting stages of 4 fins in 16 four-stage cells. Every stage carries two switched NMOS-gate unit loads of 13 slvt fins, whose source and drain are held by the active-low enables from `dsk_decode`. The first unit of every stage belongs to dsk6, and the second is wired by whole cells:

| Bit | Units | Where |
|---|---|---|
| dsk6 | 64 | first unit of every stage |
| dsk5 | 32 | second unit in cells 1, 3, 5 ... 15 |
| dsk4 | 16 | second unit in cells 2, 6, 10 and 14 |
| dsk3 | 8 | second unit in cells 4 and 12 |
| dsk2 | 4 | second unit in cell 8 |
| dsk1 | 2 | second unit of stages 1 and 2 of cell 16 |
| dsk0 | 1 | second unit of stage 3 of cell 16 |

The fourth stage of cell 16 carries a spare unit that is always off. We chose binary weighting over a thermometer decoder because the line then needs no decoder beyond seven inverters. A whole cell switches at once, so the stages that change load come in neighbouring pairs whose rise and fall mismatch cancels, and every cell is the same, with its dummy wire split between the first and third stage (doc/notes/deskew-cell-boundary.md). The largest carry, from code 63 to 64, swaps 63 units for the 64 of dsk6, which sit on every stage, so its step stays close to one unit. Cells of four stages keep every hop that the bench follows shorter than one clock period, up to 84 ps at ss_105c with the wires doubled.

The MOS-gate loads keep the step spread over the corners small, because their capacitance rises at ff_m20c where the inverters are fast.

Every step is positive at every corner, so monotonicity is checked by the bench rather than built in. The smallest steps, 0.24 ps at ff_m20c, are at carries where a cell of one bit replaces cells of the lower bits in other places of the line.

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Monotonic | Code 0, ckf_pad to ck0 (ps) |
|---|---|---|---|---|---|
| ff_m20c | 2.64 | 0.24 | 165.9 | 1 | 456 |
| tt_25c | 2.01 | 0.50 | 174.4 | 1 | 626 |
| ss_m20c | 2.53 | 0.49 | 180.3 | 1 | 809 |
| ss_105c | 1.96 | 0.86 | 196.9 | 1 | 891 |

These come from `signoff sim` of the deskew bench at each corner, in build/signoff/deskew_CORNER.sim.deskew/spec/deskew/CORNER/run.log, with copies in build/runs/deskew/wire_scale_1 that doc/deskew.png is drawn from. The range exceeds one UI plus the widest passing run (150 ps) at every corner. With every wire load doubled the clock runs at all codes too (build/runs/deskew/wire_scale_2/table.md, from `make deskew-sweep`). The line is twice as long as the first one, so code 0 is 18 % later at ff_m20c and 16 % later at ss_105c.
