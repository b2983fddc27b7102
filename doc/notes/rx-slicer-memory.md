# Slicer remembered its last decision at ss_105c

## Symptom

With the input centred on the code 0 trip point from a rising ramp, the decision-time testbench (benches/rx_resolve.py, +-5 mV, ss_105c, build/runs/rx/resolve/ss_105c_0.60) got a 1 where a 0 was sent on the second cycle. A rising ramp found the trip point at +4.8 mV and a falling ramp at -4.8 mV, so the slicer had about 10 mV of hysteresis. The loop was the same with 1 ohm in place of the input and trim-line resistances.

## Cause

Two things added up. The first SR latch was a bare NAND pair, so the gate load that each slicer output saw depended on which way the latch was set. More important, the lvt cross-coupled pair regenerated slowly near mid-rail at 0.665 V and 105 C. For inputs under about 3 mV both outputs sat near 0.35 V at the end of the evaluation phase, the SR latch did not flip, and it kept the previous bit.

## Fix

The cross-coupled NMOS and PMOS went to slvt, the reset devices to 4 fins, and the SR latch got an inverter on each input ahead of a NOR latch. Both inverters see their inputs high through every reset, whatever the latch holds. The same up and down ramps (build/runs/rx/try/ss_105c) then gave 2.0 mV of hysteresis at code 0, close to the 0.4 mV ramp step, and the +-5 mV decisions passed at every corner.
