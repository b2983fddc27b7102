# Echo lag search took a PRBS-7 alias at an own-edge phase

## Symptom

In the logic bench on the tt_25c pulse file of the model (case normal_phase4, own echo at half a UI, build/runs/logic/bench_real), the near end locked but failed the final check with 3 errors in 1024 bits. Its slew search had found no edge to work on and kept the default code. Reading the echo-lag sums showed 96 of 128 agreements at lags 8 and 9, and only 32 at lag 2.

## Cause

With the sample on an own edge and the replica off, the decision follows the own bit when the two bits around the edge agree and sticks when they differ. The PRBS-7 recursion makes the exclusive-or of those two bits equal to another bit of the pattern (b[k] = b[k-7] xor b[k-6]), so that bit disagrees with three quarters of the decisions. The search scored agreement and disagreement alike, and the tie at 96 went to the lowest lag, lag 2, with negative polarity. Strength and slew then correlated with the wrong own bits.

## Fix

The search counts agreement only, since the echo adds to the own level at the slicer, and accepts a lag when two thirds of the bits agree (an own-edge phase gives about three quarters at each of the two lags). The strength and slew decisions no longer carry a polarity. The rerun of normal_phase4 locked with no check error (build/runs/logic/bench_real).
