# Model against transistors at ff_m20c after the latch, offset and serialiser changes

## Symptom

In the CI run of commit 95553ab the lane at ff_m20c gave a 162.7 mV eye at the slicer input where the model gave 205.0 mV for the same bits, 26.0 % apart against the 20 % row (build/signoff/niaplex/spec/lane/ff_m20c of that run). In the CI run of cc16bad the same corner gave 189 mV against 213 mV (12.6 %). The other corners stayed within the row: 2.7 % at tt_25c, 14.7 % at ss_105c and 12.3 % at ss_m20c.

## What was measured

The transistors' slicer input at the 266 sampling instants of the eye was compared with the model's for the same far, own and neighbour bits, by a script outside the project that calls the lane's own figures_of_main_run and model_figures on the run's lane.dat and pulse file. The transistors sit 9.4 mV nearer zero than the model on the ones and 8.3 mV on the zeros, on both slicers alike, and the difference has 13.5 mV rms at ff_m20c against 4.3 mV at tt_25c. 64 of the 266 samples differ by more than 15 mV.

The difference follows the hybrid's output common mode at the sampling instant. At ff_m20c that common mode moves from 548 to 645 mV with the data (578 to 607 mV at tt_25c), and the samples at the top of that range, where the pair carries the least current, are up to 35 mV smaller in the transistors than in the model. A fit of the difference to the model's value times a gain that is linear and quadratic in the output common mode leaves 5.4 mV rms (from 13.5), and the corrected model's eye is 168.8 mV against the transistors' 162.7 mV (3.7 %). The same fit at tt_25c changes the model's eye from 170.1 to 165.1 mV against 165.6 mV.

## Cause

The hybrid pair's gain depends on its input common mode, which the pad and replica carry with the data. At ff_m20c the load drop goes from 187 mV to 90 mV (output common mode 548 to 645 mV at 0.735 V), so the pair's current halves when both inputs are low, and its gain falls with it. Its split tails (32-fin lvt at 20 nm) are biased at a fixed gate voltage and see the input common mode on their drains. Whether they leave saturation there or only follow it through their output conductance was not separated. The model superposes pulse responses taken about one operating point and can't see that product of common mode and signal. At ff_m20c the common mode moves three times as far as at tt_25c, and mid_ref at 0.286 VDD moved the replica's level down, so the low end of the range is reached more often. The cause is the hybrid bias of design-review finding 17, which the hybrid's rebuild (servo bias and the compression row of at most 5 %) addresses.

## Attempts

| Attempt | Figure | Run |
|---|---|---|
| Kickback: the StrongARM's integration nodes couple back into rxp and rxn at the clock edge, and the model's decks hold the slicers in reset (finding 31). Two cross-coupled neutralising devices of 5 fins (gate on rxp, drain and source on xn, and the mirror) added to the StrongARM's netlist, lane at ff_m20c at the codes of the CI run | transistors' eye 162.8 mV (from 162.7), model 205.0 mV, 26 % | /work/wt/kick/build/runs/kick5_ff, `python3 benches/lane.py --corner ff_m20c --codes=-10,-5,18,1,74 --no-model` on a netlist edited by hand, not committed |
| The same with 10-fin neutralising devices | 163.0 mV, 26 % | /work/wt/kick10/build/runs/kick10_ff, the same command |
| Common-mode-dependent gain fitted offline to the CI run's samples (analysis only, no model change) | model 168.8 mV against 162.7 mV, 3.7 % | the CI run of 95553ab |

Kickback is not the cause, because cancelling the drain coupling left the eye where it was.

## Status

Open, on the pending list under niaplex:spec:model_eye_agreement. The fix is in the hybrid: a tail that holds its current over the input range, from the servo bias that the hybrid's rebuild brings. If that does not bring the common-mode swing down, the model needs a gain term in the output common mode, with the common mode superposed from the same decks (their rxp and rxn are already saved) and the gain taken from a hybrid deck at a few input common modes.
