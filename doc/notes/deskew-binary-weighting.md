# Deskew load weighting

The deskew line is 32 inverting stages in 8 `dsk_cell` instances. Each stage carries three switched NMOS-gate loads whose source and drain are held by the active-low enables from `dsk_decode`. A unit load is 8 fins on a 2-fin stage, and 127 units are wired binary-weighted to dsk[6:0]:

| Bit | Units | Where |
|---|---|---|
| dsk6 | 64 | two units on every stage |
| dsk5 | 32 | one unit on every stage |
| dsk4 | 16 | third unit of every stage in cells 1, 2, 4 and 6 |
| dsk3 | 8 | third unit of every stage in cells 3 and 7 |
| dsk2 | 4 | third unit of every stage in cell 5 |
| dsk1 | 2 | stages 1 and 2 of cell 8 |
| dsk0 | 1 | stage 3 of cell 8 |

We chose binary weighting over a thermometer decoder because the line needs no decoder beyond seven inverters, and the carries stay small as long as every bit sees the same mix of stage positions. Bits 6 to 2 have as many units on odd stages as on even ones and on each position within a cell, so a unit adds the same delay whichever bit it belongs to. The largest step is at most 2.1 ps at every corner and every step is positive, so monotonicity is checked by the bench rather than built in.

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Monotonic |
|---|---|---|---|---|
| ff_m20c | 1.71 | 0.50 | 176.0 | 1 |
| tt_25c | 1.86 | 0.73 | 183.7 | 1 |
| ss_m20c | 1.75 | 0.54 | 186.8 | 1 |
| ss_105c | 2.04 | 0.88 | 208.0 | 1 |

These come from `benches/deskew.sp` run through `benches/corner.py` with the leaf netlists and `spice/rxclk.sp`, in build/runs/deskew/CORNER. The range exceeds one UI plus the widest passing run (142 ps) at ff_m20c. The MOS-gate loads keep the step spread over corners to 1.2 times, because their capacitance rises at ff where the inverters are fast.

These figures, and the plot doc/deskew.png (benches/deskew_plot.py over build/runs/deskew/CORNER), follow the first clock edge. With the bench now following the seventh edge, ss_105c loses the running clock above code 91 (doc/notes/deskew-running-clock.md).
