# Model's clock delay table lost its edges in the longer deskew line

## Symptom

After the deskew line went from 8 cells of 4 stages to 16 cells of 8 stages, the characterisation stopped with "no deskew code carries a running clock" at tt_25c (build/runs/model/chain_tt, first try) and at ss_105c (build/runs/model/chain_ss, first try), although the line ran at every code.

## Cause

The delay table followed one forwarded-clock edge from tap to tap, with the cell outputs line0 to line8 as taps, and took the first crossing after the previous one. With 8 stages a cell, a hop took 57 ps at tt and 80 ps at ss_105c, close to the half period of 83 ps, and above code 80 at ss_105c it was longer, so the search picked up the crossing of the edge before. The taps also stopped at line8 of 16 cells. A second limit was the hold of each code: the whole path is about 1 ns at tt and more at ss_105c, and an edge had to cross all of it while its code was held.

## Fix

The taps are now read from the rxclk level and the cells' netlists: every lineN in order and, inside each cell, every stage of its inverter chain, so a hop is one stage (about 10 ps). The delay at a code is the sum of the hop delays, each taken from the edges that cross that hop while the code is held and for the edge direction that ends as a rising slicer clock edge. No edge has to cross the whole path within one hold, so the hold went from 8 to 6 clock periods. On the first tt data the new sum agrees with the old edge-following within 0.4 ps at codes 0 to 64.
