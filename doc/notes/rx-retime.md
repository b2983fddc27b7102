# Even slicer lost its bits in the first demultiplexer

## Symptom

The first receiver netlist retimed the ck0 slicer's SR latch output (s0) with a rising-edge flip-flop on ck180 before the 3 GHz stage. In the receiver testbench (benches/rx_function.py, tt_25c, build/runs/rx/function/tt_25c) every odd bit came through, while rxd0, rxd2, rxd4 and rxd6 matched no shift of the PRBS (6 to 7 errors in 36 words each). The retiming flip-flop's output changed 3 times in 3.6 ns while s0 changed 9 times.

## Cause

At tt_25c the slicer and SR latch take about 60 ps from the ck0 edge to a full s0 swing, and s0 settles only 5 ps before the ck180 edge. The flip-flop's master needs two gate delays of setup, so it kept the old bit. The 5 mV resolve time at the slow corners is longer still, so no sizing of that flip-flop would hold.

## Fix

dmx_latch became a clocked-inverter latch, and flip-flops in the demultiplexer are pairs of latches. s0 now passes a latch that is open while ck180 is high, so it gets the whole second half of the ck0 period to settle, and the latch output r0 holds until a quarter period after the next ck0 edge. The 3 GHz clock edges, 56 ps after ck0 at tt, fall inside both r0 and s1. The same testbench then gave 0 errors in 304 bits at tt_25c.
