# Mismatch samples on the OSDI devices

ASAP7 has no mismatch models, so the benches set a threshold shift on each device themselves. BSIM-CMG has the instance parameter DELVTRAND for that, and ngspice 45 takes it on the OSDI devices through `alter @n.<path>.<device>[delvtrand]=<volts>` in the control block ahead of the analysis. The path is the flattened instance path in lower case, so device N2 of the slicer Xsa0 inside Xrx inside Xslice is `n.xslice.xrx.xsa0.n2`. A wrong path or parameter only prints `Error: no such device or model name` and the run goes on, so every bench must read the log (benches/mismatch.py has check_log for it).

A positive DELVTRAND lowers the threshold of an NMOS device, so it acts like a positive shift of its gate. We checked this on the slicer bench's own deck at tt_25c with code 0 on both slicers (build/runs/slicer/check, ramps of 48 decisions each way at a 3 ps largest step).

| Shift | Trip point of slicer 0 at the slicer input | Expected move |
|---|---|---|
| none | +10.69 mV | |
| +20 mV on N2 of slicer 0 (rxp side) | -8.88 mV, a move of -19.6 mV | -20 mV |
| +10 mV on N1 of the hybrid pair (pad side) | -3.31 mV, a move of -14.0 mV | -13.7 mV (20 mV at the pad source through the 2:1 divider, times the 0.68 gain to the slicer) |

Slicer 1 stayed within one ramp step of its +10.69 mV in the first case. The +10.69 mV at code 0 without any mismatch is the static difference of the dividers, because the replica node has the higher source impedance.

Each sample is named. The deviate of a device comes from a numpy Generator seeded by a hash of the sample name, the role of its block (amp, slicer0, slicer1, latch0, latch1) and the device name, so the lane, the model's block decks and the slicer bench carry the same shifts at any instance path. The deviates of every device of the five blocks are then scaled together to an RMS of exactly one. Each device keeps a sigma of 22 mV/sqrt(nfin), and twenty samples can't report less than 22 mV by chance, which an unscaled draw of 1280 devices did (21.67 mV for samples s01 to s20).

The SR latches carry mismatch too. They see full-swing inputs, but their input inverters load outp and outn, so a skewed latch is a small offset of its own.
