# AMI replica codes taken without the edge term

## Symptom

The first AMI model picked its replica codes as those of the smallest worst-phase residual pulse, the one term that an impulse column carries. At tt_25c it took rep_str 19 and rep_slew 2, where the logic trained on the model took 16 and 1 and the link model's reference codes are 15 and 1. The link model with the same rule on its own pulses agreed with it, so the agreement row did not see it.

## Cause

The slew code moves mostly the replica's rising edge, so the residual that the slew changes is the edge term, which every own transition adds whatever its direction. The training reads its slew from that edge, and the link model's reference codes take the edge term into the own signal's worst sequence. Without it the pulse alone is smallest at a slew where the edge term is large, so the model would return the residual of a code that the slice never trains to.

## Fix

The parameter set also holds the residual's edge term for every slew at the base strength and its change per strength code, from the link model's reference channel. The model adds it to the pulse from the caller's own column while it picks the codes, and it finds the worst sequence of both by the same two-state search over the cursors as the link model. The edge term steers the pick alone and is not returned, since a column cannot carry it. The model then takes rep_str 15 and rep_slew 1 at tt_25c, the link model's reference codes. The training lands one or two strength codes higher, because its binary search on agreement at the echo lag nulls the residual's cursor there rather than its worst-phase spread. The codes at every corner are in the datasheet's section on the AMI receive model.

## Runs

`python3 benches/ami_check.py --pulses build/dev/tt_25c.json --codes=-13,-6,16,1,66 --out build/dev/ami` before and after the change (pulse file as in ami-column-start.md), and the reference codes from `chain.reference_codes` on the same file.
