# Slicer trim range was short at the slow corner

## Symptom

The first StrongARM had its trim on one-fin lvt varactors (weights 1 to 16 on xn, 32 on xp) and an lvt input pair. The offset testbench (benches/rx_offset.py, 60-cycle ramp, build/runs/rx/try) gave 1.48 mV per step and -46 to +47 mV at tt_25c, and 1.17 mV per step and about +-37 mV at ss_m20c. Doubling the varactors added only a fifth to the step, and with 1 kohm in each trim line the code 0 offset moved to -12 mV.

## Cause

Once the varactors dominate the capacitance of xp and xn, more of them barely changes the ratio that sets the offset. The offset per unit of capacitance also scales with the input pair's overdrive, which is small for lvt at 0.6 V and -20 C. The 64-fin varactor returns its channel charge through the trim line every cycle, so a resistive line made it look smaller than the 62 fins on the other node.

## Fix

The input pair went to slvt for more overdrive, the varactors to slvt with two fins per unit, and every trim line got a decoupling capacitor inside the cell (10 to 80 fF), so the driver impedance no longer sets the offset. The same ramp then gave 2.42 mV per step at tt_25c and 1.72 mV per step at ss_m20c. After the regeneration fix described in the note "Slicer remembered its last decision at ss_105c", the full sweep of 24 codes (build/runs/rx/offset/CORNER) gave these figures.

| Corner | Step, mV | Code -32, mV | Code 31, mV | Monotonic |
|---|---|---|---|---|
| tt_25c | 2.55 | -83.0 | 77.9 | yes |
| ss_105c | 2.18 | -70.7 | 66.6 | yes |
| ss_m20c | 2.11 | -68.8 | 64.8 | yes |
| ff_m20c | 2.96 | -97.1 | 90.2 | yes |
