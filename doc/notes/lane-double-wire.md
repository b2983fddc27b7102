# Lane stops before its transient with every wire load doubled

## Symptom

In the CI run of signoff on a clean clone (build/signoff/niaplex/spec/lane/ss_105c_wire_scale_2.0 and ss_m20c_wire_scale_2.0), both doubled-wire lanes of the stretch row stopped before the transistor transient, so the stretch row of the eye height was printed as not measured.

- ss_m20c: the short transmitter deck that times own bit 0 at dq for the model's echo phase stopped with "dq does not carry the own bits in the window". dq did not match the sent own bits in either polarity.
- ss_105c: the model's fine slicer-trip deck stopped with "slicer 0 code -32: the ramp does not cross its trip point".

The same two steps pass at every corner with the wire loads as drawn, in the same run.

## Cause

Not found yet. The transmitter at ss_m20c with doubled wires either sends wrong bits or starts its dividers in the other state after the supply ramp, which the lane's start check was written for (lane-fast-start.md) but the transmitter deck did not report. The trip deck's fine ramp spans 40 mV about the coarse fit, so a coarse fit that is off by more than 20 mV at code -32, or a slicer that no longer resolves within 0.95 UI with doubled wires at ss_105c, would give this message. Neither has been run on its own.

## Status

Open, as the project item lane-double-wire on the pending list. The deskew line itself carries a running clock at all 128 codes with the wires doubled (deskew-running-clock.md), so the earlier cause of the same miss is gone.
