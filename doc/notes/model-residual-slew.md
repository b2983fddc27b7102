# Model's residual echo off at slews other than 1

## Symptom

In lane runs at tt_25c on slew 3, the transistors' eye at the slicer input was 93 to 97 mV where the model gave 117 to 122 mV for the same bits, 22 to 26 % apart against the 20 % row.

## Cause

The model builds the replica's residual at any strength from one own-pulse deck per slew at a base strength and a strength slope taken at the default slew (the residual is taken as linear in rep_str). The base was rep_str 8, so the residual at the trained strength of 16 carried eight codes of the slope of slew 1. That slope differs from slew to slew, and at slew 3 the model's residual came out 23 % below the transistors'.

We compared the own signal at the slicer input in the lane's far-silent prefix, where the far end and the neighbours are silent. The transistor figure is the rms about its mean of rxp - rxn over bits 96 to 144 with the replica on (the rejection window of the lane). The model figure is the rms over the same window of the model's own signal for the lane's own bits, placed with the own timing read from the run's dq. Rejection is the rms with the replica static (bits 24 to 80) over the rms with it on. Codes are the trims and dsk that the logic trained in the CI run of cc16bad (-24, -15, dsk 65) and rep_str 16 at every slew.

## Result

| Slew | Transistors, residual (mV) | Model with base 8 (mV) | Model with base 16 (mV) | Rejection, transistors | Rejection, base 8 | Rejection, base 16 |
|---|---|---|---|---|---|---|
| 0 | 24.64 | 21.49 | 25.49 | 14.3 dB | 15.5 dB | 14.0 dB |
| 1 | 3.18 | 3.70 | 3.56 | 32.0 dB | 30.7 dB | 31.1 dB |
| 2 | 10.35 | 8.34 | 9.94 | 21.8 dB | 23.7 dB | 22.2 dB |
| 3 | 14.92 | 11.50 | 14.24 | 18.6 dB | 20.9 dB | 19.0 dB |

The echo (replica static) was 126.8 to 126.9 mV rms on transistors and 127.4 mV in the model.

## Fix

The own-pulse decks now run every slew at rep_str 16 and the default slew at 24 as well, in place of 8 for every slew and 24 at the default. The deck count is the same. The model's residual at rep_str 16 then comes from a deck at every slew, and the slope only carries it a few codes to the strength that the training finds. At slew 3 the model's residual moved from 23 % below the transistors' to 5 % below, at slew 2 from 19 % to 4 % below, at slew 0 from 13 % below to 3 % above, and at slew 1 from 16 % to 12 % above.

On the same netlists the model's worst-phase echo at rep_str 16 moved from 62.5, 12.1, 13.4 and 29.1 mV (slews 0 to 3) to 72.9, 3.8, 19.3 and 34.5 mV, and the eye at slew 3 from 97.5 to 85.4 mV, so the model now ranks slew 1 clearly best.

## Runs

Transistors: `python3 benches/lane.py --corner tt_25c --codes=-24,-15,16,SLEW,65 --prefix --pulses build/runs/slew_residual/pulses_tt.json --out build/runs/slew_residual/tt_slewSLEW` (146 bits, 9 CPU minutes each), whose output gives the model with base 8. The pulse file is the one the model bench made at tt_25c on commit c4858e7 (build/before, copied to build/runs/slew_residual/pulses_tt.json). Base 16: the same runs read again with `--reuse --pulses build/runs/slew_residual/str16/pulses.json` (logs tt_slewSLEW_str16.log), whose pulse file came from benches/characterise.py at tt_25c with the strengths 16 and 24 (build/runs/slew_residual/str16).
