# Timing margin at ss_m20c once the model carries the far level

## Symptom

Once the model took the own response as a function of the far level (doc/notes/model-agreement-ff.md), its timing margin at ss_m20c fell from 0.24 UI (worst of five samples, CI run of commit d3443c8) to 0.017 UI, against the row's 0.15 UI. The other corners stay above the row.

| Corner | Timing margin, worst of five samples (UI) | Samples lane, model_a to model_d (UI) | With every wire load doubled, lane sample (UI) |
|---|---|---|---|
| tt_25c | 0.204 | 0.254, 0.216, 0.204, 0.241, 0.259 | 0.162 |
| ss_105c | 0.171 | 0.195, 0.176, 0.171, 0.181, 0.191 | 0.101 |
| ss_m20c | 0.017 | 0.125, 0.094, 0.017, 0.119, 0.112 | 0.032 |
| ff_m20c | 0.235 | 0.253, 0.248, 0.235, 0.254, 0.260 | 0.218 |

The runs are `signoff sim signoff/niaplex.toml model --corner CORNER --out build/runs/model_CORNER_far` on commit 85fc649, four corners side by side, each about 10 minutes of wall time and 19 to 20 CPU minutes for both wire scales. The trained codes are the ones the earlier model gave at every corner.

## Cause

An own edge moves the pad and the replica together by about half the own swing. While the far signal holds the hybrid pair off balance, part of that common-mode step comes out as a differential one, and the far signal is amplified less while it lasts. With the far end silent the own residual at ss_m20c (lane sample, rep_str 15, slew 1) reaches 14.1 mV up and 8.9 mV down over every own sequence. With the far signal at 0.88 of its level for a run of ones, where the far eye's inner edge lies, it reaches 31.2 mV down on the upper rail, and 22.8 mV up on the lower rail at minus that level (the pulse file in build/runs/model_ss_m20c_far/spec/model/ss_m20c/model/blocks). The peak-distortion eye takes the own edge at its worst phase, just ahead of the sampling instant, so the lane sample's eye at ss_m20c closes from 85.7 mV to 52.8 mV and its timing margin from 0.272 to 0.125 UI. The lanes' own transistors, at their own echo phases, agree with the model within 2.3 to 8.2 % with the term and 2.7 to 26.0 % without it, so the term is real and not an artefact of the held decks.

ss_m20c suffers most because the pair there is short of current: its bias fixes V_GS from a divider, the tail falls to about 60 µA a side and 198 mV of V_DS goes unused, so the far signal steers a larger share of the tail.

## Fix

Not built. The hybrid's rebuild takes the tail current from a replica half-circuit servo, so that the pair keeps its current at ss_m20c, and holds a full far swing within 5 % of linear. Both shrink the product that costs the margin. Until then the locked row stands on the pending list at ss_m20c, and the project row timing_margin_met_corners holds the other three corners at 0.15 UI, so that a regression there still fails.

No attempt at the margin itself has been made yet. The replica codes do not help, because the term comes from the pair and not from the replica's match.
