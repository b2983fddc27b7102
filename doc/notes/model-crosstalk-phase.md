# Crosstalk phases as the bundle clocks them

The link model takes every term of the eye at its worst phase, but a phase is only free where nothing ties it to another. In the slice's bundle the near-end drivers of both neighbours (n1a, n3a) are lanes of the near die. They run on the same transmit clock as the own driver, so their bits switch at their pads together with the own bit, and the own echo, n1a and n3a share one phase against the receive clock. The far-end drivers (n1b, n3b) are lanes of the far die and share the far data's clock, so they share a second phase. Each aggressor carries data of its own, so at a shared phase every aggressor still takes its worst bits.

## What the model does

The mesochronous own phase is still taken at its worst. At each candidate phase the model adds the own signal's extremes over all symbol sequences (with the edge term counted once) and the cursor sums of n1a and n3a, and it keeps the worst phase of that sum. The far-end pair gets the phase where the cursor sums of n1b and n3b together are largest. Over a phase every term is linear between its samples, so the phases where some lag meets a sample of some pulse are all that need trying, and the result is exact on the stored grid. Taking the far pair at its own worst phase rather than at the far data's phase keeps the figure conservative against lane-to-lane skew.

The near-end pulses come from bench drivers (50 ohm, 15 ps edges) while the own pulse is referred to dq, so the two are lined up at their pads. The characterisation records when each driven pad first crosses half of its one-UI pulse: about 55 ps after the dq crossing for the own pad and 5 ps after the source edge for n1a and n3a at tt_25c (73 and 6 ps at ss_105c). The near-end pulses are therefore moved about 50 ps later (67 ps at ss_105c) before they join the echo. The pulse file carries these delays under timing.pad_delay, which is why its format went from 1 to 2.

`Link.margins(codes, crosstalk_phases="independent")` gives the former answer, with the echo and all four aggressor ends each at a worst phase of its own. The model bench prints the bundle figures as its rows and the independent ones as `*_independent_*` lines. The slicer stream also places n1a and n3a on the own UI grid.

## Figures

With the codes that the logic trained on the model (benches/chain.py, build/runs/model2/chain_tt and chain_ss):

| Figure | tt_25c independent | tt_25c bundle | ss_105c independent | ss_105c bundle |
|---|---|---|---|---|
| Own echo, half (mV) | 13.1 | 12.0 | 10.6 | 9.6 |
| Near-end crosstalk n1a + n3a, half (mV) | 14.2 | 6.9 | 10.7 | 7.1 |
| Far-end crosstalk n1b + n3b, half (mV) | 14.7 | 14.7 | 10.4 | 10.4 |
| Eye height (mV) | 107.4 | 124.1 | 85.6 | 95.0 |
| Voltage margin, worse slicer (mV) | 33.1 | 43.5 | 23.6 | 29.0 |
| Timing margin (UI) | 0.267 | 0.309 | 0.233 | 0.265 |
| Codes trim0, trim1, rep_str, rep_slew, dsk | -24, -15, 16, 1, 65 | same | -26, -14, 15, 1, 46 | same |

The near-end crosstalk is a short pulse, so its cursor sum changes a lot with phase, and at the phase that is worst for the echo and the pair together it gives half of its own worst. The far-end pair gains nothing because lines 1 and 3 sit symmetrically about the slice's line, so n1b and n3b have the same pulse and the same worst phase.

The gain depends on how well the near-end pulses are lined up with the echo. Moving them against the pad delays measured changes the tt_25c figures as follows (the independent phases bound them from below):

| Near-end pulses moved by | -10 ps | -5 ps | 0 | +5 ps | +10 ps |
|---|---|---|---|---|---|
| Eye height, tt_25c (mV) | 112.6 | 117.2 | 124.1 | 126.3 | 126.8 |
| Timing margin, tt_25c (UI) | 0.281 | 0.294 | 0.309 | 0.317 | 0.318 |
| Timing margin, ss_105c (UI) | 0.249 | 0.256 | 0.265 | 0.277 | 0.280 |

The bench aggressors have faster edges than an SST driver, so their half-swing crossing can sit a few picoseconds away from where a real neighbour's would, and the near die adds its own lane-to-lane skew. Neither is in the bundle figure, which is therefore a few hundredths of a UI less certain than the independent one.

Before the replica's rising edge was reworked, the echo dominated and the bundle phases changed less. At the model's own best codes the eye went from 35.4 to 39.6 mV at tt_25c and from 34.0 to 37.0 mV at ss_105c, with the near-end pair down from 14.2 to 12.3 mV and from 10.7 to 9.5 mV, and the eye stayed shut at an estimated 1e-12 error rate (build/runs/model2/new_tt and new_ss).
