# AMI hybrid response fitted over far and echo together

## Symptom

The first hybrid response of the AMI receive model was one least-squares FIR from the near pad (v(pad)) to the slicer input (v(rxp) - v(rxn)) over the far pulse and the own echo together. At tt_25c it missed the far pulse by 1.1 % rms and 3.8 % of its 99 mV peak, and the echo by 0.5 % rms and 2.2 % at its peak, whatever the length from 20 to 320 taps. A 3.8 % error on the far main cursor alone takes most of the 5 % that the agreement row allows.

## Cause

Fitted alone, the far pulse gives the FIR a DC gain of 0.719 and the echo 0.676. So the own signal does not reach the slicer through v(pad) alone, or not with the far signal's gain. Two causes fit this and were not separated: the own swing at the pad is 208 mV against 139 mV for the far pulse, where the hybrid pair compresses, and dq's edges reach the hybrid through the replica even while the replica is static. Either way no single response maps both pad pulses onto their slicer pulses.

## Fix

The hybrid is fitted over the far deck's pulses alone (far and the four neighbours, the own driver silent and the replica static), where v(pad) is the only input that moves. The own path's share that the pad does not explain stays in the residual tables. They hold the link model's residual pulses themselves, which the model adds to the own column after taking off the reference echo at the pad. With the link model's own channel the returned own column is then exactly the link model's residual, and another own channel changes it through the hybrid alone.

The fit errors with 160 taps (two UI on the pulse grid), rms and peak in % of each pulse's peak:

| Pulse | tt_25c | ss_105c | ss_m20c | ff_m20c |
|---|---|---|---|---|
| far | 0.15 / 0.47 | 0.14 / 0.40 | 0.32 / 0.93 | 0.14 / 0.48 |
| n1a and n3a (near end) | 0.77 / 3.13 | 0.70 / 2.68 | 1.51 / 5.78 | 0.80 / 3.25 |
| n1b and n3b (far end) | 0.69 / 3.34 | 0.66 / 2.68 | 1.43 / 6.01 | 0.65 / 3.69 |
| echo, not fitted | 1.77 / 7.56 | 1.32 / 5.56 | 3.77 / 15.27 | 1.97 / 7.59 |

The neighbours' pulses are 3 to 4 mV high, so their peak errors are below 0.25 mV. The echo's error is the share that the residual tables carry. It is largest at ss_m20c, where the hybrid pair is short of current (model-far-level.md), which points to compression of the own swing more than to coupling through the replica.

## Runs

The joint fit: the pulse file of `signoff sim signoff/niaplex.toml model --corner tt_25c --at model_samples=1` on the working tree ahead of commit fa09a57, copied to build/dev/tt_25c.json, fitted with 20 to 320 taps in a scratch script. The table above: the runs in build/ami_runs/CORNER of `signoff sim -j 1 --out build/ami_runs/CORNER signoff/niaplex.toml model --corner CORNER --at model_samples=1` on commit fa09a57, as printed in each parameter set's header.
