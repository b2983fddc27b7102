# Model against transistors at ff_m20c after the latch, offset and serialiser changes

## Symptom

In the CI run of commit 95553ab the lane at ff_m20c gave a 162.7 mV eye at the slicer input where the model gave 205.0 mV for the same bits, 26.0 % apart against the 20 % row (build/signoff/niaplex/spec/lane/ff_m20c of that run). In the CI run of cc16bad the same corner gave 189 mV against 213 mV (12.6 %). The other corners stayed within the row: 2.7 % at tt_25c, 14.7 % at ss_105c and 12.3 % at ss_m20c.

## What was measured

The transistors' slicer input at the 272 sampling instants was compared with the model's for the same far, own and neighbour bits (a script that calls the lane's own figures_of_main_run and the model's eye_for_bits on the run's lane.dat and pulse file, outside CI). The transistors sit 9.4 mV nearer zero than the model on the ones and 8.3 mV on the zeros, on both slicers alike. A least-squares fit of the difference on the far, own and neighbour symbols at lags -2 to 3 finds the far cursor 8.7 mV smaller in the transistors (about 8 % of the far signal) and an own-cursor term of -3.5 mV with an own-times-far product of +3.6 mV, which is the shape of a far signal that compresses when the own bit has the same sign (the top-of-range compression of the hybrid pair). 8.3 mV rms of the difference is left that none of these terms explains, against 1.5 mV at tt_25c.

## Cause

Not found yet. The changes that reach ff_m20c are the SR latch (the slicers' load and kickback on the hybrid output, which the model's decks do not see because they hold the slicers in reset), mid_ref at 0.286 VDD (the replica node's level moves down by about 19 mV, so the hybrid's replica input sits lower), the trained trims near -10 and -5 in place of -22 and -14, and the own data's later launch. The next step is to run the lane at ff_m20c with each of these taken back in turn and the hybrid's outputs and the StrongARM integration nodes saved.

## Status

Open, on the pending list under niaplex:spec:model_eye_agreement with the figure above.
