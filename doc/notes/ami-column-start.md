# AMI columns cut at the source's edge

## Symptom

The first comparison of the AMI model with the link model at tt_25c gave a 3.7 % error at the link model's step, with the model's eye 2.9 mV above the link model's. The neighbour columns came back with their worst-phase cursor sums 0.8 mV low for n1a and n3a and 0.06 mV low for n1b and n3b.

## Cause

The bench built every column of the impulse matrix from t = 0, the middle of its bench source's edge. A near-end neighbour's crosstalk reaches the near pad within about 5 ps of its source, so its step had already begun at t = 0 (0.15 mV of its pulse lies before it at the slicer input). The impulse column cannot carry the part of a step made before its first sample, so the pulse rebuilt from it was offset by half that step for one UI and its worst phase moved by a UI.

## Fix

The far and neighbour columns now start with the pulse file's window, two UI ahead of the source's edge. The own column still starts at its data edge (dq through vdd/2), where the model's tables put time zero, and less than 0.1 mV of the own pulse lies before it. The error at tt_25c fell to 0.24 % at the link model's step and 0.98 % at 32 samples a UI, with the replica codes of the linear residual (see ami-replica-pick.md for the codes the model takes now).

## Runs

`python3 benches/ami_check.py --pulses build/dev/tt_25c.json --codes=-13,-6,16,1,66 --out build/dev/ami`, before and after the change, on the pulse file of `signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1` on the working tree ahead of commit fa09a57.
