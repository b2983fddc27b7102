# Replica slew range against the main driver

Before the replica's rising edge was reworked (see the note "Replica rising edge late and slow"), the best slew code was 3 at every corner, the fast end of the range, and the residual was still falling there. We checked whether the range brackets the main driver on the present circuit, with the wire loads as drawn and doubled, before resizing rep_slew.

## Method

The own-pulse decks of the model stage (benches/characterise.py, dq from the serialiser's last stage, the lane's mismatch sample) were run at rep_str 8 for every slew code and at rep_str 24 for slew 1, as the model stage runs them. The residual at every (rep_str, rep_slew) was then taken from the link model as chain.reference_codes takes it. The figure below is half the worst-phase spread of the own signal at the slicer input at the best rep_str of each slew code, which is the model's echo_worst_mv. At tt_25c with the wire loads as drawn these decks give exactly the figures of the signoff model stage (build/signoff/niaplex.sim.model/spec/model/tt_25c).

With every wire load doubled the model stage stops in other decks at ss_105c and ss_m20c (see the note "Lane stops before its transient with every wire load doubled"). The own-pulse decks themselves run, so every row with doubled wires comes from them alone.

## Result

Best residual per slew code in mV, with its rep_str in parentheses (build/runs/replica/slew/drawn_CORNER_wSCALE).

| Corner | wire_scale | Slew 0 | Slew 1 | Slew 2 | Slew 3 | Best slew |
|---|---|---|---|---|---|---|
| tt_25c | 1 | 61.0 (7) | 11.9 (15) | 18.2 (17) | 26.7 (17) | 1 |
| tt_25c | 2 | 67.8 (8) | 21.3 (12) | 16.4 (17) | 22.4 (17) | 2 |
| ss_105c | 1 | 43.7 (9) | 10.1 (14) | 13.5 (16) | 19.3 (16) | 1 |
| ss_105c | 2 | 49.0 (11) | 20.1 (12) | 12.0 (16) | 16.6 (16) | 2 |
| ss_m20c | 1 | 45.5 (8) | 7.7 (14) | 14.4 (16) | 21.3 (16) | 1 |
| ss_m20c | 2 | 50.6 (11) | 15.8 (11) | 12.4 (16) | 17.8 (16) | 2 |
| ff_m20c | 1 | 76.9 (8) | 18.7 (17) | 25.9 (19) | 36.3 (19) | 1 |
| ff_m20c | 2 | 85.9 (10) | 25.1 (15) | 26.3 (18) | 31.1 (19) | 1 |

The best code is 1 or 2 at every corner and both wire scales, and code 3 is never best, so the range already brackets the main driver. Doubling the wires slows the replica more than the pad and moves the best code up by one, except at ff_m20c, where codes 1 and 2 are within 1.2 mV of each other.

The replica check at tt_25c, whose dq comes from a bench source, agrees (build/runs/replica/slew/check). It gives slew 1 at rep_str 16 with a half-eye term of 8.6 mV and 29.1 dB of rejection in the direct run, and 53.3, 17.9 and 29.4 mV at its best strength for slew 0, 2 and 3.

The code moves mostly the replica's rising edge. At tt_25c (rep_str 8) the replica rises 62.5, 55.3, 52.4 and 51.0 ps after dq at codes 0 to 3 and falls 55.1, 51.7, 52.3 and 50.6 ps after it, against 54.5 and 51.8 ps at the pad.

## Attempt

A finer ladder was tried, with both segments halved (16 and 12 fins, then 32 and 24 fins, each stacked) and the base stage made larger to start the range higher. With a base of 32 and 22 fins (build/runs/replica/slew/A_*), code 0 already fell earlier than the drawn code 3 and rose only 1.6 ps later than it. The replica rose 52.6 ps and fell 46.4 ps after dq at tt_25c (rep_str 8, code 0), and the best residual was 37.1 mV at tt_25c, 24.1 mV at tt_25c with doubled wires and 25.4 mV at ss_105c, all at slew 0. A base of 36 and 25 fins (B_*) was worse again (49.7 mV at tt_25c). Both changes speed up every code, because the larger base drives db harder and the lighter segments put less gate load on n2 and less drain load on db. The two were not tried apart. The falling edge, which the drawn code hardly moves, came 5 to 7 ps ahead of the pad's. The drawn sizes were kept.

## Training against the model's best code

The training on the model picks the same slew code as the model's own best at ss_105c, ss_m20c and ff_m20c (1 in each). At tt_25c it picked 2 with the wire loads as drawn and 1 with them doubled, one code off the model's best in opposite directions, which costs 6.3 mV and 4.9 mV of worst-phase residual (trained codes from the lanes of the CI run of signoff and from a lane run with doubled wires, build/signoff/niaplex.sim.lane/spec/lane/tt_25c_wire_scale_2.0). We don't think the range causes this, since the model's best code lies inside it at both wire scales and the miss goes in opposite directions. The slew search settles on the sign of an edge correlation rather than on the residual (see the note "Slew search followed the strength residual, not the slew"), and that is where the miss should be looked for. It was not traced here.

A lane at tt_25c on the trained trims and dsk with rep_str 15 and rep_slew 1, the model's best, in place of the trained 16 and 2 (benches/lane.py with --codes -24,-15,15,1,65, build/runs/replica/slew/lane_tt_slew1) gave 28.7 dB of rejection against 21.8 dB, a 136.8 mV eye against 135.8 mV, no errors in 280 bits and 0.293 pJ/b. The model's margins at those codes are 0.307 UI and 42.4 mV, against 0.226 UI and 25.2 mV at the trained ones. The model's eye for the run's bits was 156.8 mV there, 14.7 % above the transistors' (2.8 % at the trained codes), so the eye gained less than the model expected.
