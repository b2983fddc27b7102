# Replica falling edge late after the hold fix

## Symptom

After the hold fix in rep_leg the best rejection at tt_25c fell from 18.0 dB to 13.4 dB (rep_slew 1 and 2, benches/replica_check.py, build/runs/hybrid/replica2). Splitting the residual by bit type showed errors of up to 136 mV just after a falling edge and a few mV elsewhere.

## Cause

The main driver's pad falls about 6 ps earlier in the UI than it rises (rising crossing 65.1 ps, falling 58.7 ps after the bit start). The replica did the opposite. Its falling edge crossed 8 ps after its rising edge, because the 1+1-fin NMOS stack of each half leg switched late on the slow db edge (20 to 28 ps from 20% to 80%).

## Fix

We made the data NMOS stack 2+2 fins and the low hold device one 1-fin NMOS, and doubled every stage of rep_slew, which brings db to 15 to 20 ps edges. A replica-only step (build/runs/hybrid/edge) now gives 54.8 ps from dq to a rising rep and 50.6 ps to a falling rep, so the replica now falls about 4 ps before it rises, like the pad. The data pull-down is now 3.9 kΩ against 7.4 kΩ up in each half leg, which is a few percent of the 53.6 kΩ half leg. The swing is therefore slightly asymmetric and is absorbed by the strength code.
