# Forwarded clock left ahead of the data

## Symptom

The first cut of the forwarded-clock driver (fck_drv) put its pad edges 38 ps, nearly half a UI, ahead of the own data edges at tt_25c, and its duty cycle was 52.3 % at the own clock pad and 51.9 % at the far end of the forwarded line (benches/fck_drv.py, build/runs/fck_drv/tt_25c_first). The 21.6 ps printed in that folder came from the first skew measurement, which took each data edge to its nearest clock edge and so split edges near half a UI into two groups of opposite sign. The 38 ps was read from the edge times, and the measurement now takes a circular mean. The partner's slicer clocks take odd bits on the falling edge, so a duty-cycle error at the far pad moves its ck180 by (D - 50 %) of 166.7 ps, about 3 ps here, against the 2 ps that the timing budget allows for the whole slicer clock path.

## Cause

The first cut was a plain taper of five inverters (2/2, 6/4, 16/12, 54/40 and 180/135 fins) into the output stage, six inversions in all. From ck_tx6 the data pass through eight: the two of clk_buf, whose output carries every 6 GHz latch of the serialiser, the stacked clocked branch and output of the 2:1 stage, the stacked first stage and taper of the pre-driver, and the leg. The light, fast taper lost about 38 ps to that path, and the 6/4 stage after the equal-fin input stage left the rising and falling delays 4 ps apart.

## Fix

The driver now has ten inversions like the data path: two 2-fin inverters, three stacked stages (4-fin PMOS and 3-fin NMOS pairs, as in the 2:1 stage and the pre-driver), then 8/6, 24/18, 60/45 and 180/135 fins into the unchanged output stage. Stacked stages were chosen over more inverters because they slow down with the data path's own stacks at the slow corners. A scratch deck of the driver alone (forwarded line, partner pad and clock receiver) gave these figures before the leaf was redrawn:

| Chain | Corner | ck_tx6 to clock pad (ps) | Duty at the far pad (%) |
|---|---|---|---|
| first cut, six inversions | tt_25c | 51.0 | 51.9 |
| ten inversions, three stacks | tt_25c | 94.1 | 49.7 |
| ten inversions, three stacks | ss_105c | 124.8 | 49.4 |
| ten inversions, three stacks | ss_m20c | 111.8 | 49.6 |
| ten inversions, three stacks | ff_m20c | 74.2 | 49.9 |

The data edges leave the pad 89 ps after a ck_tx6 edge at tt_25c (modulo one UI), so the target was about 89 ps.

## Result

The redrawn leaf on the bench (benches/fck_drv.py, own data into 50 Ω at mid-rail, the clock through the forwarded line into the partner's pad and clock path at dsk 0):

| Run | Corner | Data minus clock at the pads (ps) | Duty at the far pad (%) | Swing at the far pad (mV pp) |
|---|---|---|---|---|
| build/runs/fck_drv/tt_25c | tt_25c | -2.1 | 49.7 | 632 |
| build/runs/fck_drv/ss_105c | ss_105c | -1.1 | 49.4 | 522 |

The data edges spread over 7 ps at tt_25c and 15 ps at ss_105c around that mean, which is the data's own ISI into the 50 Ω load. The ff_m20c and ss_m20c corners were run only on the scratch deck above.

With --reference the bench drives the same line from the lane's far-end testbench driver (50 Ω, 15 ps edges) in place of fck_drv. The partner's ck0 here carries only 2 fF of wire, not the slicers, so its duty cycle is for comparing the two drivers and not a figure of the clock path.

| Corner | Driver | Far swing (mV pp) | Far duty (%) | Far 20-80 % rise (ps) | Partner ck0 duty (%) |
|---|---|---|---|---|---|
| tt_25c | fck_drv | 632 | 49.7 | 27.4 | 51.2 |
| tt_25c | testbench driver | 638 | 50.0 | 26.9 | 51.3 |
| ss_105c | fck_drv | 522 | 49.4 | 31.1 | 52.5 |
| ss_105c | testbench driver | 550 | 50.0 | 29.5 | 52.7 |

## After the serialiser's second ck6 buffer

The serialiser's 2:1 stage now takes its clock through two clk_buf cells (note "Serialiser 2:1 stage misses its setup time with doubled wires"), so own data leave 16 ps later at tt_25c and 23 ps later at ss_105c. The driver therefore got two more inversions in front, a 2/2-fin and a 4/4-fin inverter, twelve in all. The first mirrors the buffer's input stage. The second has 4 PMOS fins where the buffer has 6, because on this light load the 6-fin pull-up raised the duty cycle at the far pad to 51.2 % at tt_25c and 52.2 % at ss_105c (build/runs/ser_fck/tt_25c and ss_105c). A scratch deck of the bench without the transmitter (build/scratch/fck_duty.py, outside the project, runs build/scratch/duty_tt_A, duty_ss_A, duty_tt_D and duty_ss_D) gave 49.4 and 49.3 % with a 3-fin first PMOS and the 6/4 second stage, and 49.8 and 49.7 % with a 3/3 second stage, which added no delay. The 4/4 stage was kept.

| Run | Corner | Data minus clock at the pads (ps) | Spread (ps) | Duty at the far pad (%) | Partner ck0 duty (%) | Energy (pJ/b) |
|---|---|---|---|---|---|---|
| build/runs/ser_fck/tt_25c_b | tt_25c | 2.6 | 9.3 | 49.9 | 51.2 | 0.179 |
| build/runs/ser_fck/ss_105c_b | ss_105c | 6.0 | 19.5 | 50.0 | 52.6 | 0.146 |

Command: `python3 benches/fck_drv.py --corner CORNER --out build/runs/ser_fck/CORNER_b`. The clock now leads the data by 2.6 and 6.0 ps (it lagged by 2.1 and 1.1 ps), because the data path's new buffer drives 1 fF of wire and the driver's copy 0.15 fF. ss_m20c and ff_m20c were not run.
