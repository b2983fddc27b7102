# Slicer clock phase error

## Symptom

ck180 must rise half a 6 GHz period (83.33 ps) after ck0, because the two slicers take the even and the odd bits. The first clock path missed that by up to 17 ps at ss_105c: the clock path alone gave a ck0 duty cycle of 60.2 % at code 0 there, and the CI lane at ss_105c with dsk 23 saw ck180 rise 92.7 ps after ck0. The timing budget allows 2 ps.

## Cause

ck0 rises on the rising edge of the line output and ck180 on its falling edge, so any duty-cycle error on the way, and any difference between the two branches of the splitter, shows up as phase error. We measured the duty cycle at every stage with the real clock loads on ck0 and ck180 (both StrongARM slicers, the first divider, the dummy divider, the retiming latch and 2 fF of wire per branch), taking the high time at vdd/2 once the clock had run for 3 ns. A duty cycle D at a node corresponds to a phase error of (D - 50 %) of 166.7 ps if ck180 were taken from that node. The first path, in build/runs/deskew/base_ss105:

| Node | First path, ss_105c, code 0 (%) |
|---|---|
| receiver amp | 50.6 |
| line0, receiver output | 48.4 |
| line8, line output | 51.0 |
| a_b, splitter input inverter | 42.1 |
| pre0, pass-gate branch | 39.6 |
| pre180, inverting branch | 58.8 |
| ck0 | 60.1 |
| ck180 | 40.2 |

Almost all of the error came from the splitter's input inverter `a_b`. It had 2 fins and drove both branches, 12 fins of gate directly and the cross-coupled pair and output buffer through the pass gate, so at ss_105c its edges stayed far from the rails and it took 9 points off the duty cycle. Unlike a line stage it has no identical neighbour whose rise and fall mismatch cancels its own. The receiver's 2-fin output stage, which drives the 1 fF line input, took another 2 points, and at the higher codes the line itself eroded the duty cycle before it lost the clock altogether (doc/notes/deskew-running-clock.md). The receiver's self-biased first stage was within 0.7 points at ss_105c and ff_m20c and is not the cause.

## Fix so far

The splitter's inverter and branches now have 6 fins and the cross-coupled pair 2 fins, the receiver's output stage has 4 fins, and the receiver's self-bias resistor is 20 kohm, so that its bias settles within a few clock periods and the seventh edge, which the bench follows, sees the steady state. The line holds its duty cycle along its length at every code (doc/notes/deskew-cell-boundary.md). The same measurement on the new path:

| Node | ss_105c code 0 (%) | ss_105c code 127 (%) | ss_105c code 127, wires doubled (%) | ff_m20c code 0 (%) |
|---|---|---|---|---|
| receiver amp | 50.7 | 50.7 | 50.6 | 50.1 |
| line0 | 48.8 | 48.8 | 48.6 | 49.6 |
| line8 | 49.3 | 49.3 | 48.0 | 49.7 |
| line16, line output | 49.1 | 48.7 | 45.2 | 49.6 |
| a_b | 49.1 | 49.6 | 53.1 | 49.7 |
| pre0 | 47.8 | 48.4 | 51.8 | 49.4 |
| pre180 | 50.9 | 50.3 | 46.7 | 49.9 |
| ck0 | 51.2 | 50.6 | 46.2 | 50.2 |
| ck180 | 47.9 | 48.5 | 51.3 | 49.6 |

These come from build/runs/deskew/q_ss, q_ssw2 and qr_ff, an earlier cut of the line with two cell types and the 50 kohm self-bias, but the receiver output stage and the splitter as they are now. The splitter still adds about 2 points at ss_105c: the pass gate delays the falling edge of pre0 less than the inverter delays the falling edge of pre180, and the cross-coupled pair only halves that. The deskew bench now prints the phase error as `deskew.phase_error_ps`, the worst over all codes of |t(ck180 rise) - t(ck0 rise) - 83.33 ps| for the clock edge that it follows, with the same clock loads.

| Corner | Phase error, worst over codes (ps) | With the wires doubled (ps) |
|---|---|---|
| ff_m20c | 3.35 | 2.29 |
| tt_25c | 2.99 | 2.80 |
| ss_m20c | 4.16 | 3.51 |
| ss_105c | 5.75 | 4.55 |

These come from the same `signoff sim` runs as the step figures (doc/notes/deskew-binary-weighting.md) and from `make deskew-sweep` (build/runs/deskew/wire_scale_2). The error went from 17 ps to under 6 ps but still misses the 2 ps of the timing budget at every corner.

## Attempts on the splitter

Each was run on the clock path alone at ss_105c and ff_m20c, code 0, with the real clock loads (scratch runs in build/runs/deskew).

1. Input inverter, pass gate and inverting branch at 4, 6 or 8 fins, cross-coupled pair at 2 or 3 fins, output buffers at 6 to 10 fins (sp_4_4_4_2_8, sp_6_6_6_3_8, sp_6_4_4_3_8, sp_8_6_6_4_10, sp_6_6_6_2_6). The best, 6 fins with a 2-fin pair and 6-fin buffers, gave +3.9 ps at ss_105c and +1.6 ps at ff_m20c. A 4-fin pair latched and stopped the clock at ss_105c (sp_4_6_4_4_10).
2. No input inverter, with the pass gate and the inverting branch driven straight from the last line stage (s2a, s2b, s2c). The last line stage then carries a load that no neighbour matches, and the phase error grew to -8 to -17 ps at ss_105c.
3. The whole path with the final line and the 6-fin splitter in the deskew bench (build/runs/deskew/speed/e): +5.0 ps at ss_105c, code 0, steady from the seventh edge on, and 3.0 to 5.8 ps worst over the codes at the four corners in the sign-off runs. Over the codes the error spans 3.5 to 5.8 ps at ss_105c but 0.0 to 3.3 ps at ff_m20c, and in a scratch run of an earlier cut of the line at ss_105c with doubled wires it changed sign between code 0 (+2.4 ps) and code 127 (-3.7 ps, build/runs/deskew/q_ssw2). A fixed skew between the branches that pulls ss_105c within 2 ps pushes ff_m20c out.

## Open

The phase error stays above 2 ps at every corner. Sizing cannot match a pass gate to an inverter over the corners, so the next step is a duty-cycle corrector: average ck0 and ck180 with two RC filters, integrate their difference, and move the trip point of an AC-coupled stage just ahead of the splitter. While pre0 and pre180 cross together, the difference of the two averages is twice the phase error at the slicers, whatever the rise and fall of the output buffers. It needs a loop that settles within the bench's first nanosecond or a bench that waits for it.
