# Replica looked half as strong in the lane

## Symptom

In the first lane runs at tt_25c the replica's code search pinned rep_str at 31 (the top code), and the residual at the slicer input still fell with every step: 74 mV rms at str 8, 57 mV at str 24 and 38 mV at str 31 (benches/lane.py, build/runs/lane/tt_25c, replica_str8 and replica_str24). A short run that saved the pad and the replica node (build/runs/lane/repdbg/str16) showed 381 mV pp of own signal at the pad but only 192 mV pp at the replica node, where the replica bench had measured 405 mV pp at the same code.

## Cause

To shorten the lane we had folded each group of identical parallel legs (the 36 fixed replica legs, the strength groups and the two idle groups of the main driver) into one subcircuit instance with m set to the leg count. ngspice applies that multiplier to resistors and capacitors inside the subcircuit but not to the OSDI transistors, so each group had the resistance of all its legs behind the transistors of one.

## Fix

The main driver's eight legs are instances of their own again. The replica's 67 unit legs became six binary-weighted legs (rep_leg for weight 1, and rep_leg2 to rep_leg36, written by xschem/rep_leg_weights.py from the unit leg): each data-path device has w times the fins, each half-leg resistor is 50 kohm over w, and the data-path wire is w times 0.15 fF. That is what a wide segment of a real replica driver looks like, and it cuts the transistors of the replica from 1072 to 96, which made a short replica deck twelve times faster. Against the 67 separate legs (tt_25c, str 16, slew 1, a 3 GHz square on dq) the swing agrees within 1.4 mV, and the rising edges at the replica node come about 10 ps later; the lane's slew search absorbs that.

A direct check of m on a subcircuit with one inverter (input low, output held at mid-rail) gave 0.61 mA against 0.34 mA for four separate copies, which is the resistor part multiplied and the transistor part not. Subcircuit multipliers are not used anywhere in the slice.
