# Deskew line loses a running clock at high codes at ss_105c

## Symptom

The first sign-off run of the lane stopped at ss_105c, and at ss_m20c with the wire loads doubled, with "the slicer clock has fewer than six rising edges". The failing deck was the second trim search run, which holds dsk at 127 (build/signoff/niaplex/spec/lane/ss_105c/trim1): over 3.1 ns ck0 rose once, at 1.1 ns, and then stopped. The deskew bench had passed at ss_105c because it followed the first clock edge, which does get through. Following the seventh edge, the bench found the running clock up to code 91 only (build/signoff/try/spec/deskew/ss_105c/run.log). With every wire load doubled the clock was lost even at code 0 at both slow corners.

## Cause

The line was 32 stages of 2-fin inverters, each carrying up to four 8-fin units, 32 fins of gate load. The unit is an NMOS gate whose channel inverts only above its threshold, so it adds little delay to the edge that crosses mid-rail but a long tail on the way to vdd, where a 2-fin PMOS in its linear region has to charge the whole inverted channel. At ss_105c that tail did not settle within the 83 ps half period. A node that does not reach the rail starts its next edge early, so the shorter of the two half periods shrinks further at every stage, and any duty-cycle error from the receiver grew along the line until a pulse vanished. The 1 fF wires between the cells, doubled in the stretch run, made the same tail at code 0. In a scratch run of the clock path alone at ss_105c with doubled wires and code 127 the duty cycle went from 46 % at line0 to 35 % at line6 before the clock died (build/runs/deskew/base_ss105_w2 and v1_ss_w2).

## Fix

A stage now carries at most two units. The line has 64 stages of 4-fin inverters in 16 cells; every stage has one dsk6 unit and one unit of dsk5 to dsk0 or the spare (doc/notes/deskew-binary-weighting.md). A unit is 13 fins of slvt NMOS gate. The slvt channel inverts early in both edges, so a fin adds more delay at mid-rail for the same tail, and 13 fins give the range that 16 fins of lvt would. At ss_105c with the wires doubled and code 127 every line node still swings within 12 mV of the rails and the clock runs to ck0 (build/runs/deskew/q_ssw2). The deskew bench with every wire load doubled (`make deskew-sweep`, build/runs/deskew/wire_scale_2) follows the running clock at all 128 codes at every corner:

| Corner | Largest step (ps) | Smallest step (ps) | Range (ps) | Monotonic | Code 0, ckf_pad to ck0 (ps) |
|---|---|---|---|---|---|
| ff_m20c | 2.01 | 0.25 | 167.8 | 1 | 555 |
| tt_25c | 2.17 | 0.66 | 176.6 | 1 | 792 |
| ss_m20c | 1.98 | 0.55 | 181.6 | 1 | 1063 |
| ss_105c | 1.90 | 0.85 | 196.3 | 1 | 1167 |

## Attempts

1. 64 stages of 3-fin or 4-fin inverters with two lvt units of 12 or 16 fins on every stage, or a complementary NMOS and PMOS pair per unit (v1, v2, v3, v6 in build/runs/deskew): the clock died at code 127 at ss_105c with the wires doubled. The complementary pair gave the same delay per fin as NMOS alone.
2. 64 stages with two 8-fin lvt units (v4): the clock ran at every code, but the range at ff_m20c was 85 ps.
3. 128 stages with one 16-fin lvt unit each, and the same with two 8-fin half units (w1, w2, h_ss, h_ff, p2_ff): the clock ran at every code and corner with a range of 175 ps at ff_m20c, but the line took 1.4 ns at ss_105c, and with the simulator's 5 ps step limit the delay of 128 stages carried an integration error of a few picoseconds that changed from code to code. At ff_m20c codes 15 and 16 differed by -3.3 ps with 5 ps steps and by +1.2 ps with 0.5 ps steps (p2_ff, p2_ff_t), which would have failed the step row on numbers alone, and a sweep with 0.5 ps steps takes hours.
4. 64 stages with two 13-fin slvt units on every stage: kept. The deskew bench figures are in doc/notes/deskew-binary-weighting.md.
