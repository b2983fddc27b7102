# Slew search followed the strength residual, not the slew

## Symptom

On a synthetic pulse file made for bench development (replica edges 30, 22, 16 and 12 ps against an 18 ps echo edge, build/runs/logic/dev), the slew search settled at code 3, where the model's residual echo is 86 mV against 20 mV at code 2. A follower also came out of phase 3 with dsk at 64 instead of its trained 81.

## Cause

Three things. The strength search leaves a settled residual of up to one code step, and near an own edge that residual agrees with the new bit on one edge and with the old bit on the next, so the edge correlation showed the strength error rather than the slew. The echo lag was found at one dsk code and the slew sweep then moved dsk by up to 64 codes, more than one UI, so the edge taken at the lag was not always the edge next to the sample. And the sweep left dsk where the best edge was, which for a follower overwrote the code that deskew had found in phase 2.

## Fix

While slew is measured, the strength alternates word by word between the trained code and the next one up, which lie on either side of the null, so the settled residual averages out. train_meas correlates four own edges around the lag and reports the strongest, and the binary search uses that edge at that code. A follower moves dsk back to its trained code after the slew step. With these the same runs settle at slew 1, the largest code at which the replica is still slower than the echo, and dsk stays at the trained code.
