# Deskew line loses a running clock at high codes at ss_105c

## Symptom

The first sign-off run of the lane stopped at ss_105c, and at ss_m20c with the wire loads doubled, with "the slicer clock has fewer than six rising edges". The failing deck was the second trim search run, which holds dsk at 127 (build/signoff/niaplex/spec/lane/ss_105c/trim1): over 3.1 ns ck0 rose once, at 1.1 ns, and then stopped. The deskew bench had passed at ss_105c with a largest step of 2.04 ps and a range of 208 ps. A steady-state run of the clock path alone (benches/deskew_clock.py, seventh clock edge, build/runs/deskew/ss_check) gave a 50.0 % duty cycle at code 64 and found no ck0 edge at codes 96 and 127.

## Cause

The deskew bench followed the first clock edge down the line for every code, and the first edge does get through. With the clock running, each stage at the heaviest codes has about 24 fins of gate load on a 2-fin inverter, and at ss_105c its edges are too slow to reach the rails within a 83 ps half period, so the pulses shrink from stage to stage until the clock dies. The cause inside the line (edge rate against duty-cycle erosion) has not been pinned down beyond that.

## Fix so far

The deskew bench now follows the seventh clock edge, after the clock has run for a nanosecond, so a code that loses the running clock prints no figures and fails the deskew rows at that corner. The lane's code search measures the clock delay at codes 0 to 64 only, which span more than one UI at every corner (64 codes are 89 ps at ff_m20c, the fastest). With the seventh edge the bench at ss_105c (build/signoff/try/spec/deskew/ss_105c/run.log, a sign-off run of the deskew bench alone) finds the running clock at ck0 up to code 91, with steps of 1.11 to 2.76 ps and 151 ps of range over those codes; above code 91 the steps grow and the clock is lost. The other three corners meet the rows (largest step 1.70 to 1.85 ps, range 177 to 181 ps). The line itself is not fixed yet: it needs faster stages or the same load spread over more stages, and the deskew rows at the corners where the running clock dies stand on the pending list.

With every wire load doubled (the stretch run of the eye height row) the running clock is lost even at code 0 at ss_105c and ss_m20c: the first trim run of the lane, at dsk 0, saw fewer than six slicer clock edges in 3.1 ns (build/signoff/niaplex/spec/lane/ss_105c_wire_scale_2.0 and ss_m20c_wire_scale_2.0 in a sign-off run), so the stretch row has no figure.
