# Crossed corners: the slow crossings shut the model's margin, and the deskew line steps back at ff_m20c with slow passives

## Symptom

The first run of the crossed corners (`make crossings` on commit 270c725, build/runs/crossings, table in build/runs/crossings/table.md) kept every block working, but three rows that the locked corners meet failed there:

| Crossing | Row | Figure | At the locked corner (CI run of commit 9e47c49) |
|---|---|---|---|
| ss_m20c_hv_rc085 (ss, −20 °C, 0.735 V, passives 0.85) | timing_margin | 0.029 UI, eye 48 mV | 0.0002 UI at ss_m20c, itself on the pending list |
| ss_105c_rc085 (ss_105c, passives 0.85) | timing_margin | 0.073 UI, eye 47 mV | 0.171 UI at ss_105c |
| ss_m20c_rc085 (ss_m20c, passives 0.85) | timing_margin | −0.54 UI, eye 14 mV, all five trainings in LOCK | 0.0002 UI at ss_m20c |
| ff_m20c_rc115 (ff_m20c, passives 1.15) | deskew_monotonic | 0: the smallest step is −0.65 ps | 1 at ff_m20c, smallest step positive |

The ck180 phase error missed at every crossing (2.9 to 8.2 ps), as it does at every locked corner. The slicer, the transmitter, the forwarded-clock driver and the trainings met everything that judges them.

## Cause

The model's margin at the slow crossings follows the hybrid pair's gain, which the hybrid bench gives at each crossing (build/runs/crossings/NAME/hybrid): 0.79 to 0.85 with the passives at 0.85 on slow transistors, against 1.03 to 1.60 at the locked corners, and a far step at the slicer of 99 to 112 mV. The pair's load resistors follow res_scale, while its bias fixes the gate voltage from a divider, so the tail current follows the transistors and not the resistors; the gain falls in proportion to the load resistance. At the locked slow corners the resistors sit at 1.15, which hid it. This is the pair's known shortage of gain (the pending row hybrid-gain and doc/notes/hybrid-gain-headroom.md): a servo that holds the load drop rather than the gate voltage makes the gain follow the ratio of resistors, not their absolute value.

The deskew line's backward step at ff_m20c_rc115 lies at the carry from code 95 to 96 (binary 1011111 to 1100000: bit 5 on, bits 0 to 4 off), inside one ngspice run of the stepped bench, so it is no seam between the bench's segments: code 95 delays the clock by 619.852 ps and code 96 by 619.204 ps (build/runs/crossings/ff_m20c_rc115/deskew/spec/deskew/ff_m20c_cap_scale_1.15_res_scale_1.15/codes_096_127/run.log, which measures code 95 again as its first). At the locked ff_m20c the same carry steps forward by 2.615 ps, the largest step there (578.732 to 581.347 ps in the CI run of commit 9e47c49), so the weight of bit 5 against bits 0 to 4 is near its edge at the fast corner, and the passives at 1.15 tip it. Why bit 5's weight moves so much with the passives was not worked out.

## Fix

Not made. The first belongs to the hybrid's rebuild with its servo bias, which is the next part of the work on the hybrid. The second needs bit 5's weight set against bits 0 to 4 with margin at the fast corner, which the deskew bench's largest step (2.6 ps at ff_m20c) already hints at. Until then both stand on signoff/pending with these figures, and the two dies at different corners (finding 29) are not run: the far-end bench driver's resistance still follows the slice's res_scale.
