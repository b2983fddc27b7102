# Slicer SR latch kept its last bit near the trip with doubled wires

## Symptom

With every wire load doubled, the model's fine trip decks found a band about each slicer's trip over which the SR latch kept its last bit: 41 to 56 mV at ss_105c and 13.7 to 20.2 mV at ss_m20c, against 4.4 mV or less at every other corner and wire scale (note "Lane stops before its transient with every wire load doubled", its band table). At ss_105c the 40 mV fine ramp did not cross, and the deck ran again over 120 mV. The model took the trip as the middle of the band and ignored the band itself, so its voltage margin was too high by up to half of it.

The band is the trip going up less the trip going down. The trip decks read each decision 0.95 UI after its clock edge, so a band also holds up to two ramp steps of decisions that come after the read (3.3 mV on the 40 mV ramp).

## Cause

At ss_105c with doubled wires the StrongARM resolves late. We saved the slicer nets of the 120 mV fine deck for slicer 0 at code 0 (build/latch/wave_base, the deck of build/latch/base_ss_105c_w2/trip_fine_120mv with more vectors). The StrongARM's own trip lay near 30 mV. From 2 mV above it, the input inverter's output s reached its full 0.66 V, and from 5 mV above it the falling slicer output crossed 0.2 vdd 0.83 to 1.03 UI after the clock edge. The NOR latch still did not flip until the input was 30 mV above the trip. Its q rises through two series lvt PMOS (3 fins each) once the 2-fin NMOS on s has pulled qb down, and the precharge after the clock falls at 1 UI ends the s pulse before q is high enough to hold qb low. On the way down the same happened to r, so the latch held its last bit over the whole band.

The trim adds to the delay. At code 0 every trim line is low, so both integration nodes carry 64 fins of inverted varactor gate against the 10-fin input pair, and code 0 had the widest band of the three codes.

## Fix

The SR latch (xschem/sr_latch.sch) is now a ratioed latch that the set and reset pulses pull low directly, with an inverter on each side of it.

| Devices | Sizes | Role |
|---|---|---|
| N1 to N4 | 3-fin PMOS, 1-fin NMOS, lvt | input inverters skewed toward the PMOS, so a shallow and late set pulse still drives s high; the slicer output sees 4 fins of gate as before |
| N5, N6 | 6 fins slvt | pull mb (set) or m (reset) low through the 2-fin keeper within the pulse |
| N7 to N10 | 2-fin PMOS, 1-fin NMOS, slvt | cross-coupled keeper of m and mb |
| N11 to N14 | 3-fin PMOS, 2-fin NMOS, slvt | output inverters, q from mb and qb from m, so the wire and the demultiplexer do not load the keeper |

Both input inverters see their inputs high through every precharge whatever the latch holds, as before, so the latch loads the slicer outputs the same way after a 0 and after a 1.

The model now takes the band. pulses.json has carried slicers.hysteresis (per slicer and code) since the trip decks learnt the wider spans, and model/pulses.py refuses a file without it or with an entry that is not a number. Each slicer's opening loses half of its band, because the last bit moves the trip by that much either way. The band is the largest over the measured codes, since code 0, which carries the most varactor gate of any code, is one of them. A negative band is left by the ramp's step alone and counts as none. The voltage margin of each slicer therefore drops by exactly half its band, and the timing margin by what the narrower opening gives. The model stage prints slicer_band_mv (the larger of the two slicers, and w2_slicer_band_mv with doubled wires) beside the voltage margin. The format number stays 2, so a pulse file written before the trip decks added the band now fails to load and must be made again.

`python3 benches/characterise.py --trips-only --corner CORNER --wire-scale SCALE --out FOLDER` runs the trip decks alone (the same decks and mismatch sample as the model's block decks) and writes trips.json with the trips and bands.

## Bands after the fix

| Corner | Wires | Band, slicer 0 (codes -32, 0, 31) | Band, slicer 1 |
|---|---|---|---|
| tt_25c | as drawn | -0.68, -0.85, -0.62 mV | 0.69, -0.77, 0.75 mV |
| tt_25c | doubled | 0.78, 2.36, 0.84 mV | 2.44, 2.15, 0.93 mV |
| ss_105c | as drawn | 2.47, 2.30, 2.24 mV | 2.27, 2.10, 2.33 mV |
| ss_105c | doubled | 4.16, 4.16, 3.93 mV | 3.96, 3.96, 5.65 mV |
| ss_m20c | as drawn | 0.78, 0.78, 0.84 mV | 2.44, 2.15, 2.50 mV |
| ss_m20c | doubled | 2.47, 2.36, 3.87 mV | 3.84, 4.02, 2.62 mV |
| ff_m20c | as drawn | 0.72, 0.78, 0.95 mV | -0.53, -0.77, -0.88 mV |
| ff_m20c | doubled | -0.74, 0.78, -0.79 mV | -0.71, -0.77, 0.87 mV |

Every fine ramp crossed within 40 mV. Runs: `python3 benches/characterise.py --trips-only --corner CORNER --wire-scale SCALE --out build/runs/latch/trips_CORNER_wSCALE` with SCALE 1 and 2.

The largest band left is 5.65 mV, at ss_105c with doubled wires. There the StrongARM itself still resolves after the 0.95 UI read for inputs within about 2 mV of its trip, and the latch flips within the next half period. With latch A of the attempts below, q changed 1.35 UI after the clock at 2 mV above the trip and 1.55 UI after it at 2 mV below (build/latch/wave_A, slicer 0 at code 0). The demultiplexer takes each decision later than that read (note "Even slicer lost its bits in the first demultiplexer"), so the decks' band is on the safe side of what the lane sees.

## Attempts

Each attempt ran the trip decks of benches/characterise.py at the corner, with the model's mismatch sample, from a driver script that swapped the sr_latch netlist (build/latch/bands.py, outside the repository, run folder build/latch/NAME_CORNER_wSCALE).

| Latch | ss_105c doubled, slicer 0 / slicer 1 | Other corners | Run |
|---|---|---|---|
| NOR latch as drawn | 41.0, 55.5, 41.2 / 40.9, 50.9, 41.1 mV | | base |
| skewed inverters (3/1 fins) and 4-fin set devices on the NOR latch, a trial that never landed and whose runs are not kept | 5.6 to 7.2 mV | ss_m20c doubled 2.8 to 4.4 mV | |
| A: ratioed latch, lvt keeper and set devices (4 fins), lvt output inverters | 4.16, 5.79, 3.93 / 5.59, 5.59, 5.65 mV | ss_105c as drawn 2.18 to 3.90 mV | A |
| B: as A with slvt keeper, set devices and output inverters | 4.16, 4.16, 3.93 / 3.96, 5.59, 5.65 mV | 4.16 mV or less | B |
| C: as B with 6-fin set devices (the fix) | 4.16, 4.16, 3.93 / 3.96, 3.96, 5.65 mV | 4.02 mV or less | C |

A trim decode that leaves the integration nodes bare at code 0 was not tried. It would change the trim step and range, which the slicer bench and the logic's trim search rely on.

## Checks of the new latch

The slicer bench at tt_25c gave 2.61 mV of residual offset over its 20 samples (limit 10 mV, `signoff sim signoff/niaplex.toml slicer --corner tt_25c`, build/signoff/niaplex.sim.slicer/spec/slicer/tt_25c), the same as the CI run of cc16bad. At ss_105c it gave 4.25 mV and at ss_m20c 1.95 mV (build/signoff/niaplex.sim.slicer/spec/slicer/CORNER), against 4.0 and 1.9 mV in that CI run. The bench was not run at ff_m20c.

The receiver testbench (`python3 benches/rx_function.py --corner CORNER --out build/runs/latch/function`) compared 320 bits with no error at tt_25c and at ss_105c, with received bit j equal to sent bit j+6 at both.

The model stage ran outside signoff with one deck at a time (`python3 benches/lane.py --stage model --corner CORNER --workers 1 --out build/runs/latch/model_CORNER`) at every corner, as drawn and with doubled wires.

| Corner | Timing margin | Voltage margin | Slicer band | Eye height | Codes (trim0, trim1, rep_str, rep_slew, dsk) |
|---|---|---|---|---|---|
| tt_25c as drawn | 0.114 UI | 8.9 mV | 0.75 mV | 97.4 mV | -23, -14, 16, 3, 66 |
| tt_25c doubled | 0.269 UI | 32.2 mV | 2.44 mV | 100.7 mV | -25, -15, 16, 1, 65 |
| ss_105c as drawn | 0.260 UI | 28.0 mV | 2.47 mV | 94.8 mV | -25, -14, 15, 1, 46 |
| ss_105c doubled | stopped | | | | |
| ss_m20c as drawn | 0.301 UI | 31.8 mV | 2.50 mV | 94.0 mV | -26, -14, 14, 1, 50 |
| ss_m20c doubled | stopped | | | | |
| ff_m20c as drawn | 0.321 UI | 47.7 mV | 0.95 mV | 139.1 mV | -22, -14, 18, 1, 74 |
| ff_m20c doubled | 0.249 UI | 30.4 mV | 0.87 mV | 127.3 mV | -23, -15, 17, 2, 61 |

At tt_25c as drawn the training settled at rep_slew 3, where the residual echo is 29.1 mV, and the timing margin fell below the 0.15 UI row. At the codes trained before the change (-24, -15, 16, 2, 65, the table of model figures in the note "Lane stops before its transient with every wire load doubled") the same pulse file gives 0.238 UI and 27.3 mV. The slew choice depends on the trips by less than a millivolt: the same training on that pulse file with both slicers' trips moved by +1 mV and by -1 mV settled at rep_slew 2 and dsk 65 both times (`python3 tb/train_on_model.py --pulses build/runs/latch/slew/pulses_p1mv.json --out build/runs/latch/slew/train_p1mv --echo-phase 0.533415`, and m1mv). The new latch moves the trips a little, through its own devices and their mismatch sample, and that was enough to land the slew search on code 3. The slew search itself is not changed here.

At ss_105c and ss_m20c the stage with doubled wires stopped at the transmitter deck, on the serialiser's setup failure (2 and 4 of 24 own bits wrong at dq), so the bands above come from the trip decks alone. As drawn, the margins at these corners lie within 1.5 mV and 0.01 UI of those before the change (same table).

## Status

The band is 5.65 mV or less at every corner and wire scale, and the model takes half of it off each slicer's margins. Open:

- At tt_25c as drawn the training on the model settles at rep_slew 3 with the new trips, and the model's timing margin (0.114 UI) misses the 0.15 UI row. The slew search needs to hold against trip changes under a millivolt.
- The remaining band at ss_105c with doubled wires is set by the StrongARM's resolve time. A faster StrongARM or a trim decode with no varactor gate at code 0 would shrink it further.
- The lane was not run with the new latch.
