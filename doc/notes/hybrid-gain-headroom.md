# Hybrid pair gain limited by headroom

## Symptom

The first cut of hyb_amp (48-fin slvt pair, R_L 600 ohm, 200 ohm degeneration) gave a pair gain of 1.35 at tt_25c with the divider node at 0.33 V and 0.97 at 0.735 V. At ss_105c, where 0.735 V lies above the 0.665 V rail, the gain fell to 0.6 (run folder build/runs/hybrid/try, deck written by hand, AC from 10 MHz).

## Cause

At the top of the range the source sits at about 0.455 V and I·R_L was 0.13 V, so the input device had 115 mV across it against a V_DSsat of 114 mV. The gain ceiling of this pair is (gm/Id)·I·R_L. With V_GS held at 0.25 to 0.27 V the slvt device runs at gm/Id of 13 (ss_105c) to 18 (ff_m20c), so I·R_L of 0.1 V caps the undegenerated gain at 1.3 to 1.8. A gain of 2 would need I·R_L near 0.15 V, which drives the pair into triode at the top of the input range.

## Fix

We cut the pair to 32 fins (offset sigma 3.9 mV, still inside 4.5 mV), set R_L to 750 ohm and the degeneration to 60 ohm, which keeps 40 to 110 mV of V_DS above V_DSsat at the top of the range. The bench clips the top common mode to vdd, since the divider node can never rise above it. The pair gain is now 1.03 to 1.60 over corners and both common modes (make hybrid, build/runs/hybrid/bench). It stays below the planned 2, and the shortfall is carried into the voltage budget: at ss the far signal reaches the slicer with a gain near 1.05 instead of 1.7.
