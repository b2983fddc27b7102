# Duty-cycle drift at the deskew cell boundaries

## Symptom

A first cut of the longer line (16 cells of 8 stages, every cell with its 1 fF dummy wire on stage 7) held the clock at every code but drifted its duty cycle by about 0.5 % per cell at ss_105c with the wire loads doubled. Code 0, which has no unit load switched on, went from 48.5 % at line0 to 56.5 % at line16 (build/runs/deskew/w1_ss_w2, a scratch run of the clock path alone).

## Cause

Two neighbouring inverters cancel each other's rise and fall mismatch only when both see the same load and the same input edge. The dummy next to the cell output makes the last two stages carry the same load, which is all that a delay linear in the loads asks for, but the stage before the boundary is driven from a light node and the one after it from the heavy boundary node. That cross term between input edge and load does not cancel inside the cell, and every cell adds the same amount. With the 1 fF boundaries taken out the drift went away (build/runs/deskew/w1n_ss_w2), and with 1 fF on every node the stages no longer settled and the drift grew along the line instead (w1u_ss_w2).

## Fix

The dummy is split into 0.5 fF on the first stage output and 0.5 fF on the third. Seen from either boundary the cell then looks the same, so the cross terms of the two ends cancel within the cell, while the sum still matches the 1 fF boundary. On the 64-stage line at ss_105c with the wires doubled, code 0 holds 49.6 % at line0 and 49.2 % at line16 (build/runs/deskew/sym_ssw2). `xschem/dsk_cells.py` writes the cell.

## Attempt

We first kept the whole dummy in one place and used two cell types, one with the dummy next to the output and one with it next to the input, half of each bit's cells of each type. The cross terms cancel over the line, and the duty cycle held within 0.2 % (w2_ss_w2), but a cell's delay then depended on the types of its neighbours. The bits saw different neighbours, so the steps at the carries moved: at ff_m20c the step from code 7 to 8 was -0.22 ps and from 15 to 16 was 3.19 ps (build/runs/deskew/signoff/ff_m20c_attempt1_partial.log, codes 0 to 36 of a sign-off run). With the split dummy the same steps are 1.0 ps and 1.8 ps (sym_ff).
