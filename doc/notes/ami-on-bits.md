# AMI agreement judged on shared bits

## Symptom

The AMI row compared the eye of the returned matrix with a peak-distortion eye of a reduced link model, one without the own edge term and without the own response's dependence on the far level. The AMI model agreed with that reference within 2.4 %, but the reference was about twice the link model's own eye at ss_m20c. On shared bits the returned matrix gave 102.5 mV at ss_m20c where the whole link model gave 71.7 mV, 43 % high (3.5 % at tt_25c and 5.1 % at ss_105c).

## Cause

The own column held the replica's linear residual alone. While the far signal holds the hybrid pair off balance, an own edge comes out larger and the far signal smaller (model-far-level.md), so the own response is r + f p + f² s with f the far level at the sample, plus an edge term on every own transition. None of this is linear in the own bits, and at ss_m20c it is the largest part of the own signal.

A peak-distortion reference can't settle it either, because a linear column meets a peak-distortion eye under one phase convention only. A column fitted to the link model's own spread matches the independent-phase eye by construction and misses the bundled one by the phase gap (5.2 to 13.0 mV in the results below).

## How the row is judged now

Every source gets 4096 seeded random bits of its own (far, n1a, n1b, n3a, n3b and own, fixed seeds in benches/ami_check.py). Far, neighbour and own bit k start at k UI on each pulse's own time axis, which is the pulse file's axis for the far and neighbour columns and the own data edge for the own column, as channel_matrix builds them. The same bits go through the returned matrix (each column's symbol pulse superposed with its own bits) and through Link.eye_for_bits at the trained codes, with every term of the link model. One sample is taken per far bit from bit 12 on, once every ten-UI pulse has its full history, and the last four bits are dropped, which leaves 4080 samples.

Both eyes are read by one rule on the same grid. The samples sit at the centre of the link model's peak-distortion eye, moved together by -0.5 to +0.5 UI in steps of 0.01 UI. At each offset the opening is the lowest sample of a far one less the highest sample of a far zero, less twice Q times Rx_GaussianNoise and twice Rx_Receiver_Sensitivity, and the smallest opening within Q Rj + Dj + DCD either side. The AMI's own reserved values are used on both sides. The eye height is the largest of these openings and the instant is its offset.

At ss_m20c the error with 4096 bits was 4.2, 4.0, 3.6 and 4.4 % over four sets of seeds, and 4.7, 4.4 and 4.0 % with 2048, 8192 and 16384 bits, so 4096 bits hold the figure within about half a point at 15 CPU seconds for the whole check.

## The own column

An impulse column is linear in the own bits, so it can only stand in for the level-dependent part. Take the far level at ±L on the upper and lower rail, where L is the rms of the clipped far level at the far eye's centre over every far pattern (0.92 to 0.94). The own pulse is then a + b on the upper rail and a - b on the lower one, with a = r + L² s and b = L p, and a worst-case own pattern closes the eye by Σ|a + b| + Σ|a - b| over the cursors, while a linear column g closes it by 2 Σ|g|. AMI_Init therefore takes each sample of the own symbol pulse as the larger of |a| and |b|, with the sign of a, and then scales each phase so that its spread equals the highest own signal on the lower rail less the lowest on the upper rail, both from the two-state search over every sequence with the edge terms in. The parameter set carries L, the product and square pulses and their edge terms, all from the held-far decks of the pulse file. The residual r still comes from the caller's own column less the reference echo through the hybrid, plus the tabled residual at the picked codes, so it follows the caller's channel as before. The replica pick is unchanged and does not see the stand-in.

## Attempts

Attempts 1 and 2 were tried with a scratch script on the pulse files of the runs below at commit 7d2c5cb, at the link model's step only and not at ff_m20c. Each added its own term to the voltages of the matrix that the committed model returned at the time.

| Own column | tt_25c | ss_105c | ss_m20c |
|---|---|---|---|
| linear residual alone (the earlier model) | +3.5 % | +5.1 % | +42.9 % |
| 1: r + α s, α by least squares on the bits against the link model's own contribution (0.90, 0.89 and 1.02) | +7.0 % | +8.8 % | +46.4 % |
| 2: larger of \|a\| and \|b\| per sample, no scaling | +4.4 % | +2.5 % | -2.3 % |
| 2 with half the edge term, averaged over the rails, added per sample | +3.5 % | +0.6 % | -5.7 % |
| 3: attempt 2 scaled per phase to the two-state spread (built) | -0.1 % | -1.4 % | -4.2 % |

Attempt 1 is the least-squares answer, and it moves the wrong way. The product term averages out over the far bits, so a least-squares fit keeps only the square term and the eye comes out higher still. Attempt 3 is built, and its figures are those of the runs below.

## Results

| Figure | tt_25c | ss_105c | ss_m20c | ff_m20c |
|---|---|---|---|---|
| link model's eye on the bits (mV) | 136.8 | 90.0 | 71.7 | 179.3 |
| AMI eye on the bits, link model's step (mV) | 136.7 | 88.7 | 68.7 | 173.9 |
| AMI eye on the bits, 32 samples a UI (mV) | 136.6 | 88.9 | 70.3 | 173.8 |
| ami_error_pct, worse of the two (%) | 0.20 | 1.42 | 4.18 | 3.10 |
| rail difference at 32 samples a UI, AMI less link model, upper and lower (mV) | -3.7, +2.8 | +5.2, -6.3 | -3.9, -0.3 | -5.3, -0.6 |
| peak-distortion eye, bundled and independent phases (mV) | 99.0, 90.6 | 85.2, 79.7 | 52.8, 47.6 | 120.1, 107.1 |
| replica codes of the model and trained (rep_str, rep_slew) | 15, 1 and 16, 1 | 14, 1 and 15, 1 | 14, 1 and 15, 1 | 16, 1 and 17, 1 |

ss_m20c comes within 5 % with little to spare. What a linear column leaves out is the difference between the rails, up to 6 mV, and the phase gap of the peak-distortion eye, 5.2 to 13.0 mV. Both shrink with the product term, which the hybrid's rebuild (a full far swing within 5 % of linear) is meant to cut.

## Runs

`signoff sim -j 1 --out build/amibits/first_CORNER signoff/niaplex.toml model --corner CORNER --at model_samples=1` on commit 7d2c5cb gave the pulse files of the attempts. The earlier model's figures in the symptom and in the first row of the attempts come from the same scratch script, which read the bits eye of its returned matrix with the rule above. The results are from `signoff sim -j 1 --out build/amibits/final_CORNER signoff/niaplex.toml model --corner CORNER --at model_samples=1` on commit 0c6a429, run folders build/amibits/final_CORNER/spec/model/CORNER_model_samples_1.0. The seed and length study used the pulse file of the first ss_m20c run.
