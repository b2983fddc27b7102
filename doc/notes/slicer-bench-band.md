# Slicer bench refused the samples inside the SR latch's band

## Symptom

With every wire load doubled at ss_105c, the slicer bench trimmed all 20 samples but measured the residual offset of only 3 of them (s03, s07 and s18, 1.67 mV at worst). The other 17 stopped with "6 decisions disagree with a single trip point" (8 for s20), so the bench exited 1 and none of its rows was measured. Run: `signoff sim signoff/niaplex.toml slicer --corner ss_105c --at wire_scale=2` on commit a73a797, run folder kept as build/runs/band/before_ss_105c_w2.

## Cause

The residual sweep ramps the input at the hybrid inputs up over 20 mV and back down, 16 decisions each way. The bench sorted the decisions of both ramps by input, fitted one trip point and refused a sweep with more than 4 decisions on the wrong side of it. At ss_105c with doubled wires the SR latch keeps its last bit over a band about the trip (note "Slicer SR latch kept its last bit near the trip with doubled wires"). Over the band the rising ramp reads 0 and the falling ramp 1, and with 1.2 mV a decision the 3 to 8 mV band at the hybrid inputs put 6 or 8 decisions against the single trip. The band is real, and the model already takes half of it off each slicer's voltage margin, so the bench has to measure through it.

## Fix

Each ramp of the sweep is now fitted on its own (benches/slicer.py, `crossing` and `trips_each_way`). The trip going up lies between the last 0 and the first 1 of the rising ramp, and the trip going down between the last 1 and the first 0 of the falling ramp. The residual offset is the centre of the two trips, referred to the slicer input by the measured gain as before. The band is the trip up less the trip down, referred the same way. slicer_table.txt carries both bands of every sample, and the bench prints the largest band over the samples and both slicers as `band_mv`, which no row judges. A band below zero is left by the ramp's step, which is 0.6 to 0.9 mV at the slicer input, and is kept as measured.

A ramp that does not cross goes to the coarse sweep as before, and the fine sweep after it is now centred on the middle of the coarse sweep's two trips. A ramp whose decisions change the wrong way, or more than once, fails the sample, with one exception. At ss_105c as drawn, slicer 0 of s07, s10, s14 and s17 gave 0 1 0 1 going up next to its trip, and s07 also 1 0 1 0 going down. In s07 it decided 1 at −1.91 mV at the slicer input, 0 at −1.44 mV and 1 at −1.10 mV, so a decision pulls the next one the other way by less than a ramp step. The old fit took these as two stray decisions. The new fit takes exactly one swapped pair, the two decisions on either side of the trip, and places the trip by the count of the ramp's first value, which is the same as the old fit's middle. A decision against the trip anywhere else still fails the ramp.

Without a band and without a swapped pair the centre of the two trips equals the old fit's middle to within a fraction of the ramp step, because the two ramps' inputs interleave. The trim search, the decks and the circuit are unchanged, so every deck of a run is the same as before the change and only the fit of the fine sweeps differs.

## Runs

The table lists the bench at every corner on commit afacfca, whose fit is the final one (`signoff sim signoff/niaplex.toml slicer --corner CORNER`, and `--at wire_scale=2` at ss_105c; the doubled runs at the other corners are `make build/runs/margins_w2/slicer_CORNER.txt`, the targets of `make margins-doubled`). CPU is the ngspice time that the bench prints, on the shared machine.

| Corner | Wires | Residual offset (mV) | Largest code | Samples | Largest band (mV) | CPU (min) | Run folder |
|---|---|---|---|---|---|---|---|
| tt_25c | as drawn | 2.76 | 18 | 20 | 0.46 | 3.2 | build/runs/band/final_tt_25c |
| ss_105c | as drawn | 2.20 | 23 | 20 | 0.51 | 4.4 | build/runs/band/final_ss_105c |
| ss_m20c | as drawn | 2.43 | 21 | 20 | 0.47 | 6.3 | build/runs/band/final_ss_m20c |
| ff_m20c | as drawn | 3.45 | 15 | 20 | 1.22 | 4.7 | build/runs/band/final_ff_m20c |
| tt_25c | doubled | 2.43 | 20 | 20 | 0.56 | 5.1 | build/runs/margins_w2/slicer_tt_25c |
| ss_105c | doubled | 2.47 | 27 | 20 | 4.48 | 8.0 | build/runs/band/final_ss_105c_w2 |
| ss_m20c | doubled | 2.14 | 24 | 20 | 1.13 | 7.0 | build/runs/margins_w2/slicer_ss_m20c |
| ff_m20c | doubled | 2.94 | 16 | 20 | 1.20 | 4.0 | build/runs/margins_w2/slicer_ff_m20c |

The run folders under build/runs/band are copies of the signoff run folders, which the next `signoff sim` replaces. As drawn the largest codes are those of the CI run of commit 95553ab (18, 23, 21 and 15), and the residuals lie within 0.07 mV of its rounded figures (2.8, 2.2, 2.5 and 3.5 mV). No as-drawn run needed a coarse sweep, so each simulated the decks that the bench ran before the change (161, or 167 where one sample was searched again with 64 decisions a step), and the CPU time moved with the load of the machine alone. The 161 decks at tt_25c took 4.1 minutes on commit a73a797 (build/runs/band/before_tt_25c), 4.0 minutes on 3a1f5c5 and 3.2 minutes on afacfca. At ss_105c with doubled wires six samples needed the coarse sweep and a second fine sweep because one of their trips lay outside the first 20 mV, which makes 191 decks against the 179 at which the old bench stopped.

At tt_25c every code was the same before and after the change, and the 40 residuals moved by 0.03 mV at most (the table of build/runs/band/before_tt_25c against final_tt_25c). Fitted both ways on the same waves of the final runs, the old and the new fit differ by at most 0.03 mV as drawn (0.022 mV at ss_105c, on every sample, the four with a swapped pair included) and by at most 0.12 mV at ss_105c with doubled wires, on the samples that the old fit measured.

The 20 samples at ss_105c with doubled wires, residuals and bands at the slicer input:

| Sample | Codes | Residuals (mV) | Bands (mV) | Before the change |
|---|---|---|---|---|
| s01 | 13, 6 | −1.57, 1.51 | 2.87, 3.66 | refused |
| s02 | 16, 20 | −2.14, 1.72 | 2.69, 3.02 | refused |
| s03 | 13, −1 | −0.30, −1.51 | 3.12, 2.17 | −0.41, −1.58 mV |
| s04 | 20, 19 | −2.25, −2.08 | 2.83, 3.31 | refused |
| s05 | 11, −12 | −2.27, −2.06 | 3.36, 2.02 | refused |
| s06 | −3, 5 | −1.52, 1.22 | 4.13, 4.16 | refused |
| s07 | 14, −7 | −1.56, −1.15 | 2.85, 2.74 | −1.67, −1.26 mV |
| s08 | −2, 12 | −0.60, −2.35 | 3.69, 2.60 | refused |
| s09 | −3, 18 | −2.11, 1.53 | 4.39, 3.72 | refused |
| s10 | 9, 20 | −2.07, 0.30 | 4.31, 2.30 | refused |
| s11 | 0, 12 | −0.24, −2.28 | 4.27, 3.73 | refused |
| s12 | 13, −7 | −2.13, −0.28 | 3.16, 2.25 | refused |
| s13 | 7, −4 | −0.58, 0.86 | 3.62, 2.35 | refused |
| s14 | 27, 0 | −1.97, 1.87 | 2.25, 3.27 | refused |
| s15 | −2, 6 | −0.25, −1.72 | 4.37, 2.62 | refused |
| s16 | −1, −15 | −0.25, −1.50 | 4.43, 2.16 | refused |
| s17 | 1, 9 | −1.00, −0.84 | 1.71, 3.40 | refused |
| s18 | −11, −10 | 0.35, −0.87 | 3.19, 2.16 | 0.24, −0.93 mV |
| s19 | 8, 20 | −2.47, 1.21 | 2.54, 3.06 | refused |
| s20 | −13, −11 | 1.03, −1.16 | 4.48, 1.52 | refused |

The bands of 1.5 to 4.5 mV lie below the 3.9 to 5.7 mV of the model's trip decks at this corner, which run codes −32, 0 and 31 on another mismatch sample, so the half band that the model takes off is not short of what this bench sees.

The planted fault of crossed trim bits (tests/faults/slicer_trim_bits_crossed.patch), applied to a copy of commit afacfca and netlisted again, still misses both rows at tt_25c with 30.7 mV of residual offset and code 27, with 11 samples through the coarse sweep (`signoff sim signoff/niaplex.toml slicer --corner tt_25c` in build/faultcopy, run folder build/faultcopy/build/signoff/niaplex.sim.slicer/spec/slicer/tt_25c).

## Still open

With doubled wires at ss_105c slicer 0 of s14 trains to code 27, past the project row of at most 24. The trim search was the same before the change, whose trim decks for s14 carried the same codes, but the sweep that failed after it kept the code out of the figures. At ss_m20c with doubled wires the largest code is 24, at the row. The row is judged as drawn, where the largest code at ss_105c is 23.
