# Hybrid pair gain limited by headroom

## Symptom

The first cut of hyb_amp (48-fin slvt pair, R_L 600 ohm, 200 ohm degeneration) gave a pair gain of 1.35 at tt_25c with the divider node at 0.33 V and 0.97 at 0.735 V. At ss_105c, where 0.735 V lies above the 0.665 V rail, the gain fell to 0.6 (run folder build/runs/hybrid/try, deck written by hand, AC from 10 MHz).

## Cause

At the top of the range the source sits at about 0.455 V and I·R_L was 0.13 V, so the input device had 115 mV across it against a V_DSsat of 114 mV. The gain ceiling of this pair is (gm/Id)·I·R_L. With V_GS held at 0.25 to 0.27 V the slvt device runs at gm/Id of 13 (ss_105c) to 18 (ff_m20c), so I·R_L of 0.1 V caps the undegenerated gain at 1.3 to 1.8. A gain of 2 would need I·R_L near 0.15 V, which drives the pair into triode at the top of the input range.

## Fix

We cut the pair to 32 fins (offset sigma 3.9 mV, still inside 4.5 mV), set R_L to 750 ohm and the degeneration to 60 ohm, which keeps 40 to 110 mV of V_DS above V_DSsat at the top of the range. The bench clips the top common mode to vdd, since the divider node can never rise above it. The pair gain is now 1.03 to 1.60 over corners and both common modes (make hybrid, build/runs/hybrid/bench). It stays below the planned 2, and the shortfall is carried into the voltage budget: at ss the far signal reaches the slicer with a gain near 1.05 instead of 1.7.

## Second attempt: bleed loads

The shortfall was worked on again with PMOS bleed current sources from vdd into each output, so that R_L can grow while the drop across it stays small. The output level at the top of the input range was held where the first cut had it, which we measured as the margin of the input device's V_DS over its V_DSsat at the top common mode: 48, 36, 108 and 38 mV at tt_25c, ss_105c, ss_m20c and ff_m20c.

### Bleeds on the mirror gate

The bleed gates were first taken from pm, the PMOS mirror gate in hyb_bias, so the bleed tracks the tail over corners. A scratch sweep (32 to 64-fin pair, 8 to 64-fin bleeds at three mirror densities, R_L set for the same output level at tt_25c, decks generated in build/explore and not kept) showed the same limit in every case. The bleed has only 70 to 100 mV across it, which is 2 to 3 U_T at 105 °C, so its output conductance is 2.5 to 4.5 times its current per volt and takes back much of what the larger R_L gives. The best point that kept the headroom was a 64-fin pair, 64-fin bleeds on an 8-fin mirror diode and 1.36 kΩ loads. Its pair gain was 1.55 and 1.89 at tt_25c, 1.29 and 1.40 at ss_105c, 1.31 and 1.59 at ss_m20c and 1.83 and 2.43 at ff_m20c (0.33 V and top common mode, benches/hybrid_bench.py, build/runs/hybrid/bleed1).

The low common mode was the weak end. There the tails run in triode and carry 20 to 25 % less current, while a bleed on pm does not follow, so the outputs rise by 25 to 45 mV and push the bleed further into triode.

### Bleeds on a common-mode loop

The bleed gates were then driven from the output common mode. Two 40 kΩ resistors sensed the mid-point of the outputs, and an 8-fin slvt source follower with a 4-fin lvt sink on nbias put that level one V_GS lower on the gates of two 64-fin lvt bleeds. The bleed then carries whatever the tails leave over after R_L, and the outputs sit one bleed V_SG less one follower V_GS below vdd. With a 64-fin pair and 1.8 kΩ loads the pair gain was 2.07 and 2.05 at tt_25c, 1.41 and 1.38 at ss_105c, 2.15 and 2.27 at ss_m20c and 2.73 and 2.62 at ff_m20c, with a bandwidth of 9.3 to 19.4 GHz and 1.3 % step ISI at most (build/runs/hybrid/cmfb1). The top margin was 59, 37, 89 and 67 mV, and a scratch deck that shifts each device in turn, as the bench now does, gave an input-referred offset σ of 4.2 to 4.5 mV.

The lane at tt_25c (benches/lane.py --workers 1, build/runs/lane/tt_25c_cmfb) received 280 bits with no error, but the eye height was 139.6 mV against 136 mV on the first cut, the own-signal rejection 17.0 dB against 21.8 dB, and the model's eye for the run's bits 174.8 mV, 25.2 % above the transistors. At ss_105c, where the gain had only risen to 1.4, the same version did well (build/runs/lane/ss_105c_cmfb). The eye height was 149.4 mV against 121 mV, the rejection 29.3 dB against 26.6 dB, the model missed by 7.4 %, and no bit of 280 was wrong. The tt_25c run still misses the 20 % agreement row, so this version was withdrawn and hyb_amp is left as the first cut. The lanes at ss_m20c and ff_m20c, where the gain was 2.2 to 2.7, were not run.

### Cause

The small-signal gain rose, but the output's linear range did not. An output can rise by at most the drop below vdd, and a bleed stays a current source only while it keeps about 3 U_T, so with 60 to 90 mV of drop it falls into triode on the rising side of every large far-end swing. A full far-end swing is ±73 mV at the divider nodes at tt_25c, which a gain of 2 makes about ±75 mV on each output. The full-swing far step through the channel grew only from 196 to 253 mV at tt_25c, against 300 mV for a linear gain of 2.05, so the pair compresses the large symbols that the model adds by superposition.

With resistor loads the gain is (gm/Id)·D for a drop D, and a far-end swing of s per output needs D + s at most V_GS − V_DSsat at the top of the range. With gm/Id near 14 that gives D near 0.1 V and a gain of about 1.4, which is where the first cut sits. A gain of 2 that stays linear at full swing needs more room at the top of the input range than a 0.25 to 0.27 V V_GS leaves, for example a divider that keeps the node further below vdd or a larger V_GS with the tail room found another way.
