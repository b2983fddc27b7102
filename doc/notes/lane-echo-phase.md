# Lane eye against the echo phase

Symptom. With the same codes (−5, −5, 17, 3, 10) the typical lane's eye height at the slicer input fell from 159 mV to 90 mV when the transient moved to the supply-ramp start. The rejection, the error count and the eye width hardly moved.

Cause. The new start begins the transmit clock 50 ps later (150 ps instead of 100 ps after t = 0), which moves the own echo by 0.6 UI against the far data and the slicer clocks. What the replica leaves of the echo is largest at the own transitions, and at the new phase they land near the sampling instants. The link model, given the lane's exact bits, shows the same dependence: at tt_25c its eye for the run's bits goes from 91 mV at the lane's echo phase to 168 mV with the echo 0.6 UI earlier, and it is below 100 mV over about 0.2 UI of phase.

| Echo moved earlier by (UI) | 0 | 0.2 | 0.4 | 0.6 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|
| Model eye for the run's bits (mV) | 91 | 126 | 154 | 168 | 151 | 100 |

The transistor run gave 89.5 mV at the lane's own phase (build/runs/lane/hand2/tt_25c; the model figures come from the same run's pulse file and build/runs/lane/phase_check.py).

Fix. None in the circuit: the two ends are mesochronous, so every echo phase occurs on a real link and the lane has no reason to pick a kind one. The model's timing and voltage margins take the echo at its worst phase. The lane keeps the later start, and its trained codes come from the model at the lane's own echo phase, which the lane measures on a transmitter deck before training and reports again from the run (model_echo_phase_ui and run_echo_phase_ui). At ss_105c the later start gave the better eye of the two (76 mV against 67 mV in the last CI run), so neither start is the worst case at every corner.
