# Model timing margin closed by the residual echo

## Symptom

The link model finds the eye at the slicer input shut at an estimated 1e-12 error rate at both corners run so far. Every phase of both slicers fails the 1e-12 test, so the timing margin prints as -0.54 UI (half a UI short, less jitter and half a deskew step) against the row's 0.15 UI. With the codes of the logic trained on the model (signoff sim of the model bench, build/signoff/model.sim.model/spec/model/CORNER) the figures are the same: -0.542 UI at tt_25c (codes -25, -15, 16, 3, 65) and -0.543 UI at ss_105c (codes -26, -15, 16, 3, 48). The terms below are from benches/chain.py run outside sign-off on the model's own best codes (chain.reference_codes).

| Half of the eye (mV) | tt_25c | ss_105c |
|---|---|---|
| Far cursor | 100.1 | 78.9 |
| Far ISI | 4.3 | 4.3 |
| Own signal left by the replica, worst echo phase and sequence | 48.9 | 36.6 |
| Crosstalk, four aggressor ends each at its worst phase | 29.0 | 21.2 |
| Half height left | 17.9 | 16.8 |
| 7.03 sigma of the noise | 11.2 | 11.6 |
| Codes trim0, trim1, rep_str, rep_slew, dsk | -24, -14, 18, 3, 120 | -25, -14, 16, 3, 19 |
| Run | build/runs/model/chain_tt | build/runs/model/chain_ss |

The transistor lane measured 148 mV (tt_25c) and 67 mV (ss_105c) of eye height over its 300 PRBS bits, at one echo phase and with the aggressors' actual bits.

## Cause

The residual echo is the largest term. The replica's falling edge follows the pad, but its rising edge is late, so every rising own transition leaves about 40 mV at the slicer input that decays over a UI (see the note "Own echo did not superpose from one isolated pulse"). Because the two ends are mesochronous, the model places that glitch on the sampling instant. The rejection that the same pulses give for a random own PRBS is 14.9 dB at rep_str 17, rep_slew 3 at tt_25c, close to the lane's 16.8 dB, so the pulses agree with the transistors. The rms figure hides the glitch, and the peak-distortion eye does not. The plan's voltage budget took 21 mV for the echo (18 dB) and 23.5 mV for crosstalk.

## Status

This is a design failure of the replica and is not fixed, so the model's row stays on the pending list. Making the replica's rising edge as fast as its falling edge (the pull-up of the replica legs or of rep_slew) is the first thing to try. The table above gave each aggressor end its own worst phase. The model now takes the phases as the bundle clocks them (see the note "Crosstalk phases as the bundle clocks them"), which gives back about 2 mV of the half eye at tt_25c and does not open it. With the replica netlist as it stood for build/runs/model2/chain_tt and chain_ss, after its rising edge was reworked, the residual echo fell to 12.0 mV at tt_25c and 9.6 mV at ss_105c, and the model gave a timing margin of 0.309 UI and 0.265 UI at the trained codes (0.267 and 0.233 UI with independent phases). Because the clean design fails the row, the planted replica-load fault (tests/faults/replica_load_unscaled_cap.patch) cannot yet show as caught: it takes the residual echo from 48.9 to 150.8 mV and the eye height from 36 to -168 mV at tt_25c (build/runs/model/fault_tt), while the timing margin stays at its floor of -0.54 UI.
