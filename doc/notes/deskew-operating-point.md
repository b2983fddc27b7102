# Operating point of the forwarded clock path

Symptom. ngspice failed to find an operating point for `rxclk` at some codes ("Transient op failed, timestep too small", singular matrix at the internal drain and thermal nodes of the unit loads). Which codes failed changed with the corner and with unrelated edits.

Cause. The unit loads have drain and source on the same net and carry no current, and the receiver is AC coupled, so with no clock the whole line sits near its trip point. Gmin and source stepping gave up on that combination.

Fix. The receiver has a 1 Mohm pull-down on its bias node, so with no clock the line parks at the rails instead of at mid-rail. The bias moves by a few millivolts, which costs under 0.2 ps of duty cycle, and less since the self-bias resistor went from 50 kohm to 20 kohm. The testbench also starts every code from a 50 ps supply ramp with `uic` and never asks for an operating point. A parent deck that includes `rxclk` will need the same start. Runs in build/runs/deskew/dbg show the failures, and every corner run in build/runs/deskew/CORNER uses the ramp.

A second failure came with the 64-stage line and the slicer loads in the bench: at ff_m20c some codes stopped with "Timestep too small" 67.5 ps into the supply ramp, at nodes as far apart as the far-end pad, a dielectric branch of the channel model and the line output (build/runs/deskew/q_ff/run0, il_ff/run7). Gear integration only moved the failure to other codes (qg_ff). A 1 Tohm shunt on every node (`.option rshunt=1e12` in the bench) removed it at every code tried (qr_ff), and it draws under a picoampere.
