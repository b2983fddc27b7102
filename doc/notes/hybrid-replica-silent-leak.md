# Replica still followed the data with rep_en low

## Symptom

With rep_en low the replica node still moved by 15.2 mV between dq high and dq low at every strength code (benches/replica_levels.py at tt_25c).

## Cause

Each half leg of rep_leg was a NAND or NOR gate. When the leg was held, the data device sat in parallel with the hold device, so the half leg's on-resistance changed with the data and the 400 ohm source moved the node.

## Fix

The data path of each half leg is now a tri-state inverter cut by sel and selb, and a separate hold device of the same on-resistance (7.4 to 7.7 k) keeps the half high or low. The same run now shows 0.0 mV of data feed-through with rep_en low, and the swing still rises monotonically from 281 mV (str 0) to 522 mV (str 31) with the centre within 2.4 mV (after the edge-skew fix as well).
