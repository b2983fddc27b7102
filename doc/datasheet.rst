Niaplex datasheet
=================

Niaplex carries 12 Gb/s NRZ in each direction at once over one single-ended interposer bump. This first cut is a schematic on the ASAP7 predictive kit: every block of the data path is transistors with junction areas and estimated wire loads, and nothing is extracted, because on ASAP7 nothing analog is drawn. Each figure below says where it comes from (schematic or model) and names the run that made it. The CI run named below is one `signoff run signoff/niaplex.toml` on a clean clone of this commit, with its logs in build/signoff/niaplex/spec/BENCH/CORNER.

Slice ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - pad
     - inout
     - the bump
   * - ckf_pad
     - in
     - forwarded 6 GHz clock bump from the partner
   * - ckf_out
     - out
     - own forwarded 6 GHz clock bump, in phase with ck_tx6 and edge-aligned with the data at the pad
   * - ck_tx6
     - in
     - 6 GHz transmit clock
   * - txd[7:0]
     - in
     - serialiser input, changes on the rising edge of ck_tx1g5; txd[0] leaves the pad first
   * - ck_tx1g5, ck_tx750
     - out
     - transmit clocks for the logic
   * - rxd[7:0]
     - out
     - demultiplexer output, changes on the rising edge of ck_rx1g5; rxd[0] is the earliest received bit
   * - ck_rx1g5, ck_rx750
     - out
     - receive clocks for the logic, which captures rxd on the falling edge of ck_rx1g5
   * - tx_idle
     - in
     - driver silent at mid-rail (legs 0 to 3 up, 4 to 7 down)
   * - rep_en, rep_str[4:0], rep_slew[1:0]
     - in
     - replica on, strength and slew
   * - trim0[5:0], trim1[5:0]
     - in
     - slicer trims, two's complement; a positive code raises the trip point
   * - dsk[6:0]
     - in
     - deskew code, 0 is the shortest delay
   * - vdd, vss
     -
     - one supply for the whole slice

The deskew code has 7 bits where the plan had 6. A second reading of the plan showed that with 63 steps the training logic can't tell how many codes make half a UI, so the range must exceed one UI plus the widest passing run at every corner.

Lane
----

The lane bench (benches/lane.py, the ``lane`` bench of signoff/niaplex.toml) runs a chain at its corner. Short block decks measure the pulses, noise, clock delays and slicer trip points that the link model needs (benches/characterise.py). Two instances of the training logic then train each other in Verilator through their sideband wires, each around its end of the model (tb/train_on_model.py), and the near end's codes go into one deck of the whole slice on transistors. The lane prints those codes with ``codes_from_logic = 1``, and three project rows hold it to a training that ended in LOCK, to codes from the logic and to an echo phase of the transistor run within 0.05 UI of the one the training used, so a failed or misplaced training can't pass for a lane. The two dies are mesochronous, so every phase of the own echo against the receive clock occurs in the field, and the lane runs where the model says the eye is smallest. Its model stage finds the echo phase that the model's peak-distortion eye takes as its worst, and two far bits of the compared span on the far PRBS-7's worst runs, a one and a zero. It then chooses, source by source, the start states of the own PRBS-9 and of each neighbour's PRBS-15 that pull hardest against those bits (benches/alignment.py, doc/notes/lane-worst-alignment.md). ck_tx6 starts 0 to 1 UI later than its nominal time so that the echo lands at that phase, the near-end neighbours keep the near die's bit grid and the far-end ones the far die's. The logic trains at that phase, and the echo-phase row also fails where the run sits on another echo lag than the training. A fourth project row holds the model's eye for the run's bits within 2 % of its peak-distortion eye at the run's sampling instants, so the run is known to reach the worst case. The earlier lanes' phase and patterns run in ``make lane-nominal``. The slicers, their SR latches and the hybrid pair carry one fixed mismatch sample (the sample named lane, 22 mV/√fins of threshold offset), and the model's decks carry the same one, so the trim has real work to do.

The deck holds the slice, the coupled channel with 150 fF pad cells at both ends, the far-end testbench driver (50 Ω, 15 ps edges, silent at VDD/2), the forwarded clock over its own line, the slice's own forwarded clock over a second line into a partner's pad and clock receiver, both neighbours driven at both ends by independent PRBS-15, the 6 GHz transmit clock through 100 Ω with 15 ps edges, and txd from the logic's stated source (500 Ω, 20 ps edges). The own driver sends PRBS-9 and the far end PRBS-7. Every node starts at 0 V and the supplies ramp to vdd in 50 ps with the transmit clock still and the forwarded clock idling at mid-rail. The dividers then come up in the state that the first clock edge gives them, which the lane checks on every run (doc/notes/lane-fast-start.md). Own data reaches the pad at bit 16, the replica is static until bit 80 and on until bit 144 (the far end and neighbours silent), and 296 bits of far PRBS-7 follow with the neighbours toggling, 440 bits in all.

.. list-table:: Lane at the four corners, at the worst echo phase and alignment, schematic (``lane`` bench, CI run of commit a0d19ca; every figure but the CPU as in that of 9e47c49)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - codes trim0, trim1, rep_str, rep_slew, dsk (from the logic on the model)
     - -13, -6, 16, 1, 66
     - -16, -6, 15, 1, 46
     - -15, -6, 15, 1, 50
     - -11, -5, 17, 1, 74
     - 
   * - worst echo phase that the lane runs at (ps), ck_tx6 later than the nominal start by (ps)
     - 65.4, 60.6
     - 4.5, 13.7
     - 79.2, 30.5
     - 51.0, 2.2
     - 
   * - training on the model ended in LOCK, codes from the logic, run's echo phase against the training's (UI)
     - yes, yes, 0.004
     - yes, yes, 0.020
     - yes, yes, 0.006
     - yes, yes, 0.002
     - yes, yes, at most 0.05 (project rows)
   * - far-end PRBS-7 bits compared
     - 280
     - 280
     - 280
     - 272
     - at least 254
   * - far-end and own bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - own bits compared at the far bump
     - 120
     - 120
     - 120
     - 120
     - 
   * - own transitions
     - 135
     - 142
     - 135
     - 131
     - at least 64
   * - fewest aggressor transitions
     - 135
     - 132
     - 135
     - 131
     - at least 64
   * - own-signal rejection (dB)
     - 31.8
     - 26.7
     - 27.3
     - 28.0
     - at least 12
   * - eye height at the slicer input (mV)
     - 124
     - 94
     - 72
     - 142
     - at least 60 at the slow corners
   * - eye width at the slicer input (UI)
     - 0.91
     - 0.88
     - 0.89
     - 0.90
     - at least 0.45 at the slow corners
   * - model's eye height for the run's bits (mV)
     - 119
     - 94
     - 66
     - 147
     - 
   * - model's peak-distortion eye at the run's instants, echo at its worst (mV), and the run's bits above it (%)
     - 118, 1.1
     - 94, -0.3
     - 65, 0.6
     - 146, 0.8
     - at most 2 % (project row)
   * - model against transistors, eye height (%)
     - 3.8
     - 0.2
     - 8.7
     - 3.4
     - at most 20
   * - sampling margin ck0, transistors / model (UI)
     - 0.46 / 0.46
     - 0.43 / 0.44
     - 0.43 / 0.44
     - 0.45 / 0.46
     - 
   * - sampling margin ck180, transistors / model (UI)
     - 0.46 / 0.45
     - 0.45 / 0.45
     - 0.46 / 0.44
     - 0.45 / 0.45
     - 
   * - energy, with the own forwarded-clock driver (pJ/b)
     - 0.47
     - 0.40
     - 0.38
     - 0.57
     - at most 1.0 at tt_25c
   * - transient CPU time (s)
     - 693
     - 619
     - 648
     - 736
     - 

The eye is folded on the slicer clock edges over the compared span and labelled by the sent far bits, with the bit offset fitted once within ±6 bits. The sampling margin of a slicer is the distance from its clock edge to the nearer edge of its own eye (even bits for ck0, odd bits for ck180), found at the zero level of the folded eye. The model's figures for the run take the run's own, far and neighbour bits at the run's sample times. The far bits are compared in the one order the slice defines, rxd[0] the earliest, so a demultiplexer wired reversed or with even and odd swapped fails the error row (doc/notes/lane-bit-order.md). The slice's own bits are read at the far bump by an ideal testbench receiver during the far-silent prefix, from two bits in, and compared with txd in their stated order only. The lane writes each stage and the transient's progress in simulated bits to progress.log in its run folder. The plot (doc/lane_eye_ss_m20c.png, written by benches/plot_eye.py) is from the ss_m20c lane of the CI run of commit da63d2a, folded from 13.0 to 36.0 ns. At ss_m20c the worst case takes the eye from 107 mV at the earlier lanes' phase and patterns (``make lane-nominal`` on commit b79f2ad) down to 72 mV. ngspice's devices are silent in a transient, so the lane figures say nothing about a low error rate.

With every wire load doubled the lane runs at ss_105c and ss_m20c, at its own worst case, as the stretch row of the eye height. In the CI run of commit da63d2a both printed every figure, with no error over 280 far and 120 own bits, eyes of 82.3 mV (ss_105c) and 74.5 mV (ss_m20c), and the model's eye for the same bits 6.1 % and 5.8 % from them (stretch project row model_eye_agreement_double_wire, at most 20 %). Own data reach the pad more than half a UI after the stimulus's nominal time at ss_105c with doubled wires, so the reader of the own bits at the far bump starts two bits in (doc/notes/lane-own-bits-late.md). The margin table below has both and the doubled lanes at tt_25c and ff_m20c.

.. image:: lane_eye_ss_m20c.png

Link model
----------

The link model (package model/) works from the pulse responses of the block decks at its corner. It finds the eye at the slicer input by peak distortion: the far cursor less the far ISI, less the own signal left by the replica and the crosstalk, each at its worst phase. The own signal is stored as a pulse and an edge term, because the replica's rising and falling edges do not cancel alike, and its worst sequence is found by a search over the lags. Both depend on the far level, because an own edge's common-mode step, through a pair held off balance by the far signal, shrinks the far signal while it lasts. The base replica code's own deck therefore also runs with the far end held at each rail, and the model takes the own response as a quadratic in the far level: at each instant of a run, at each decision of the stream, and, in the peak-distortion eye, at the inner edge of the far eye for each rail (doc/notes/model-agreement-ff.md, doc/notes/model-far-level.md). The two ends are mesochronous, so the phase of the own signal is free and is taken at its worst. The near-end drivers of both neighbours are lanes of the near die on the same transmit clock, so they share that phase, and the far-end drivers share the far die's phase, which is also taken at its worst (doc/notes/model-crosstalk-phase.md). With every aggressor end and the own echo at a worst phase of its own instead, the timing margin of the lane's sample at the same codes is 0.289 UI at tt_25c, 0.220 UI at ss_105c, 0.240 UI at ss_m20c and 0.269 UI at ff_m20c (the ``*_independent`` figures of the ``model`` bench in the CI run of commit 95553ab), where the crosstalk grows from 22.4 to 29.0 mV of the half eye at tt_25c. The row is judged with the bundle's phases, for the reason above, and it is met either way.

Each slicer has its own clock delay table, so the model reports the margin of ck0 and of ck180 separately. The voltage margin is the eye less the residual offset after trim and 7.03 σ of the noise at the slicer input (from .noise, 10 MHz to 24 GHz, the StrongARM's own noise not included). The timing margin is read from one error-rate function of the sampling phase (model.budget.error_rate). At each phase the peak-distortion opening at the slicer's trained threshold, less half the slicer band, meets the Gaussian noise, and that rate is convolved with the 0.4 ps rms of uncorrelated clock jitter. The deskew table's interpolation error, half a step either way, is a shift at a code whose delay was not simulated, which every trained code so far is. ck180's duty-cycle error and the trained code's delay are already in the sampling instants and the trained offset in the threshold, so none of them is taken off again. The margin is the distance from the sampling phase to the nearer 1e-12 crossing of that function, and the bathtub plots the same function (doc/notes/model-error-rate.md). Taking Q times the noise in volts and then Q times the jitter in time, as the model did before, asked for a 14-sigma event. These are estimates of a 1e-12 error rate by Gaussian tails, not measurements.

.. list-table:: Link model at the four corners, worst of five mismatch samples at the codes the logic found (``model`` bench, CI run of commit a0d19ca; every figure but the timing margin as in that of 9e47c49)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - timing margin at 1e-12, worse slicer (UI)
     - 0.26
     - 0.20
     - 0.032 (open)
     - 0.27
     - at least 0.15
   * - voltage margin at 1e-12, worse slicer (mV)
     - 22.5
     - 13.9
     - 1.3
     - 26.0
     - 
   * - peak-distortion eye height (mV) and width (UI)
     - 90, 0.77
     - 79, 0.78
     - 41, 0.65
     - 109, 0.79
     - 
   * - slicer band about the trip, lane's sample (mV)
     - 0.8
     - 2.5
     - 2.5
     - 0.8
     - 
   * - training ends in LOCK, on all five samples
     - yes
     - yes
     - yes
     - yes
     - at every corner (project row)
   * - rep_slew trained, every sample
     - 1
     - 1
     - 1
     - 1
     - 
   * - training time on the model, longest sample (µs)
     - 3.74
     - 3.74
     - 3.74
     - 3.90
     - stretch: under 2

The margins fell at every corner, and below the row at ss_m20c, when the model began to carry the own response's dependence on the far level. The design did not change and the trained codes did not move, so the earlier figures (0.29, 0.24, 0.25 and 0.31 UI in the CI run of commit 95553ab) were optimistic. At ss_m20c the timing margin is 0.154 UI for the lane's sample and 0.032 UI for model_b in the CI run of commit a0d19ca (0.125 and 0.0002 UI in that of 9e47c49, read by the earlier sum of Q times the noise and Q times the jitter; model_a and model_b train to deskew code 49 and the other three samples to 50), and it stays on the pending list until the hybrid's rebuild (doc/notes/model-far-level.md, doc/notes/model-error-rate.md). The project row timing_margin_met_corners holds the other three corners to 0.15 UI meanwhile.

The model bench trains on the lane's mismatch sample and on four more named samples (model_a to model_d), because a margin that holds on one draw of the hybrid pair and the slicers proves little (doc/notes/model-bench-samples.md). Each sample runs its own block decks but the deskew decks, which the sample moves by 0.02 ps at most and which the four further samples take from the lane sample's pulse file. It prints the worst of each main figure under its own name and each sample's figures beside them. The slicer's band about its trip, from the trip decks, is taken off each slicer's voltage margin by half (doc/notes/slicer-sr-latch-band.md). With every wire load doubled the same bench runs at wire_scale 2 on the lane's sample alone, and four stretch rows judge its figures, which the margin table below gives.

A training that ends in FAIL does not stop the bench: it prints training_passed = 0 and the margins at the codes that the logic left in its registers, so a slip that shuts the eye fails the margin row on a number, and the project row training_passed holds every corner to LOCK. An own response that has not died within the own-pulse decks' 6-UI window, as a slow replica's, is run again with 12 and then 24 UI, and the stored pulses are zero-padded to the longest window, so such a response is measured rather than refused (doc/notes/model-fault-not-caught.md).

The training time comes from the logic on the model and misses the 2 µs stretch row, mostly in the deskew sweep, which visits every code because the failing gaps between passing runs are only 1 to 3 codes wide in the model (doc/notes/logic-deskew-narrow-gap.md). The bathtub plot (doc/bathtub_ss_m20c.png, written by benches/plot_bathtub.py) is drawn at ss_m20c, the corner with the least timing margin, from the pulse file and trained codes of sample model_b (2, -2, 15, 1, 49), the worst of the five there, in the ``model`` bench of the CI run of commit a0d19ca. It plots the function that the row reads: the 1e-12 crossing nearer the sampling phase of ck0 lies 0.032 UI from it, the printed margin.

.. image:: bathtub_ss_m20c.png

AMI receive model
-----------------

The receive path from the near pad to the slicer input is delivered as an IBIS-AMI Rx model for channel and package simulation: ami/niaplex_rx.cpp, built with g++ by ``make ami`` into build/ami/niaplex_rx.so beside the pad's IBIS file, the two .ami files (ami/niaplex_rx.ami and ami/niaplex_rx_ss_m20c.ami) and the parameter sets of the four corners (ami/tables/niaplex_rx_CORNER.tab). A tool starts from the IBIS file: each receive model names the library and its .ami under [Algorithmic Model], and the tool finds them in the folder of the .ibs. It has AMI_Init and AMI_Close only, returns its impulse matrix (Init_Returns_Impulse True, GetWave_Exists False), and follows the link model's receive path, so a tool sees the same hybrid, residual echo and slicer budget as our margins.

In a simultaneous bidirectional link the own echo is the largest impairment, and a tool applies no model-specific output parameter, so the own driver travels in the impulse matrix as a column of its own. The matrix holds six columns, each an impulse response in V/s at the caller's sample interval, for a data step from 0 to 1 at its source:

.. list-table:: Columns of the impulse matrix
   :header-rows: 1

   * - Column
     - Holds
     - Time zero
   * - 0 (victim)
     - far driver to the near pad
     - any
   * - 1 to 4
     - crosstalk of n1a, n1b, n3a and n3b at the near pad
     - any
   * - own_column (5)
     - own driver to the near pad
     - the own data edge (dq through vdd/2)

AMI_Init works in three steps. It takes off the own column the reference echo, which is the own driver's signal at the pad on the link model's own channel. It passes every column through the hybrid's response. Then it adds to the own column the residual that the replica leaves at the codes it picks. With the link model's channel the returned own column is therefore the link model's residual, and another channel changes it through the hybrid alone, which is the replica's response at those codes subtracted from the own column through the hybrid. The large echo cancels at the pad on one grid before the hybrid, so a coarse sample interval does not turn the difference of two large signals into error.

The hybrid's response is a FIR of 160 taps on the link model's step (UI/80), fitted by least squares from v(pad) to v(rxp) - v(rxn) over the far deck's five pulses (far and each neighbour, with the own driver silent and the replica static). It is tabled in 1/s. For the caller's interval each tap is shared between the two caller taps around it in proportion to its distance from each and scaled by the table's step, so the taps keep the FIR's sum at any interval and are the FIR itself at the table's step. The own echo is left out of the fit because the hybrid passes the own swing with about 6 % less gain than the far one (doc/notes/ami-hybrid-fit.md). That share stays in the residual tables, which hold the link model's residual pulses themselves. The model bench's pulse file carries the pad pulses (v(pad) of the far deck and of the echo deck) for this fit.

The replica codes are those of the smallest worst-phase spread of the residual over every symbol sequence, the rule of the link model's reference codes: strength 0 to 31 and slew 0 to 3, with the residual linear in strength as in the link model. The pulse comes from the caller's own column, and the edge term that every own transition adds, which a column cannot carry, comes from the reference channel and steers the pick alone (doc/notes/ami-replica-pick.md). The training's binary search nulls the residual's cursor at the echo lag rather than its spread, so it lands within two strength codes of the model's pick, and on the same slew, at every corner (table below).

The reserved parameters come from the link model's budget at the corner, at the codes that the logic trained on the model, and AMI_Init returns the values of its parameter set in AMI_parameters_out with the codes it picked. A tool applies the reserved values of the .ami at its corner and never those that AMI_Init returns, so the .ami files carry them. niaplex_rx.ami gives them as Corner values of tt_25c, ss_105c and ff_m20c (typ, min and max), and its corner parameter is itself a Corner parameter, so the parameter set follows the simulation corner. ss_m20c has no IBIS corner, so it has its own receive model in the IBIS file, niaplex_pad_receive_ss_m20c, whose .ami (niaplex_rx_ss_m20c.ami) holds ss_m20c in every column (doc/notes/ami-corner-reserved.md).

.. list-table:: Reserved parameters of the model, as the .ami files give them (model, runs of the table on shared bits below)
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
   * - Rx_GaussianNoise (mV rms)
     - noise at the slicer input
     - 1.59
     - 1.65
     - 1.32
     - 1.57
   * - Rx_Receiver_Sensitivity (mV)
     - residual offset after trim and half the slicer band, worse slicer
     - 2.63
     - 2.10
     - 1.67
     - 2.41
   * - Rx_Rj (ps rms)
     - uncorrelated clock jitter at each slicer
     - 0.40
     - 0.40
     - 0.40
     - 0.40
   * - Rx_Dj (ps)
     - half the deskew step at the trained code
     - 0.69
     - 0.78
     - 0.71
     - 0.66
   * - Rx_DCD (ps)
     - half the gap of ck180 from half a period after ck0
     - 1.09
     - 2.34
     - 1.50
     - 0.49

.. list-table:: Model-specific parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - corner
     - the simulation corner
     - parameter set: tt_25c, ss_105c and ff_m20c as typ, min and max in niaplex_rx.ami, ss_m20c in niaplex_rx_ss_m20c.ami
   * - own_column
     - 5
     - column of the own driver, 1 to num_aggressors (Max_Init_Aggressors is 5)
   * - table_folder
     - empty
     - folder of the parameter sets; empty for the library's own folder

A bad parameter, a missing or incomplete parameter set, and a garbled impulse matrix (a value that is not finite, an all-zero column, a row_size shorter than the hybrid or four UI, a bit time that is not a whole number of intervals, or no own column) make AMI_Init return 0 with the reason in its message, which starts "niaplex_rx AMI_Init failed", and zero the whole matrix. pyibis-ami drops AMI_Init's return value, so without the zeros a caller that passes the victim alone, as pyibis-ami's get_init does, would see the bare channel with no hybrid and no echo. A tool that passes no aggressor columns can't carry the own echo and sees a shut eye (doc/notes/ami-failure-bare-channel.md). Note also that pyibis-ami 10.1 hands channel_response to AMI_Init unchanged and multiplies the input and the returned matrix by the interval only where it draws them (get_responses), so both are in V/s. Its get_init sets row_size to the length of the whole response and leaves num_aggressors at 0, which would hand the model one victim six columns long, so the bench builds the initializer itself with num_aggressors set and row_size set after the response.

An impulse matrix is linear, while the link model's own response is not: an own edge comes out larger and the far signal smaller while the far signal holds the hybrid pair off balance, so the own response is r + f p + f² s at far level f, plus an edge term on every own transition (doc/notes/model-far-level.md). The own column that AMI_Init returns is therefore a linear stand-in. With the far level at ±L on the two rails, where L is the rms of the far level at the eye centre over every far pattern (0.92 to 0.94), the own pulse is a + b on the upper rail and a − b on the lower one, with a = r + L² s and b = L p. Each sample of the returned own pulse is the larger of the magnitudes of a and b, with the sign of a, and each phase is then scaled so that its spread equals the own signal's worst closing of the eye from the two-state search with the edge terms. The parameter set carries L and the product and square pulses with their edge terms. The residual r still comes from the caller's own column, so the stand-in follows the caller's channel (doc/notes/ami-on-bits.md).

The model bench checks the model at every corner on the lane's sample (benches/ami_check.py). It builds the library, writes the parameter set from its own run's pulse file and trained codes, reads the reserved values from the delivered .ami through pyibis-ami's parameter configurator at the corner's IBIS column, as a tool does, and runs the model in pyibis-ami on the link model's channel (the pad pulses of the pulse file as impulse columns) at the link model's step and at 32 samples a UI. The eye is judged on bits, because a peak-distortion eye can't judge a linear own column: against the bundled crosstalk phases it fails by the phase convention alone, and against independent phases it matches by construction. Every source (far, n1a, n1b, n3a, n3b and own) gets 4096 seeded random bits of its own, and the same bits go through the returned matrix and through the link model's eye for those bits with every term it has (Link.eye_for_bits at the trained codes). 4080 samples, one for each far bit once every pulse has its history, are moved together from −0.5 to +0.5 UI about the link model's eye centre. At each offset the opening is the lowest far one less the highest far zero, less twice 7.03 Rx_GaussianNoise and twice Rx_Receiver_Sensitivity, and the smallest opening within 7.03 Rj + Dj + DCD either side counts. The eye height is the largest opening, read by the same rule and the same reserved values on both sides. The row ami_agreement holds the worse of the two steps' errors to 5 %.

What a linear column leaves out is printed beside the row: the difference between the rails (each rail of the AMI eye less the link model's) and the gap between the link model's peak-distortion eyes with the bundled and with independent crosstalk phases.

.. list-table:: AMI model against the link model on shared bits, lane's sample (model, ``signoff sim -j 1 --out build/amibits/final_CORNER signoff/niaplex.toml model --corner CORNER --at model_samples=1`` on commit 0c6a429)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - link model's eye on the bits (mV)
     - 136.8
     - 90.0
     - 71.7
     - 179.3
     - 
   * - AMI eye on the bits at the link model's step and at 32 samples a UI (mV)
     - 136.7, 136.6
     - 88.7, 88.9
     - 68.7, 70.3
     - 173.9, 173.8
     - 
   * - ami_error_pct, the worse of the two
     - 0.20
     - 1.42
     - 4.18
     - 3.10
     - at most 5
   * - rail difference at 32 samples a UI, AMI less link model, upper and lower (mV)
     - −3.7, +2.8
     - +5.2, −6.3
     - −3.9, −0.3
     - −5.3, −0.6
     - 
   * - peak-distortion eye, bundled and independent phases (mV)
     - 99.0, 90.6
     - 85.2, 79.7
     - 52.8, 47.6
     - 120.1, 107.1
     - 
   * - replica codes picked by the model and trained by the logic (rep_str, rep_slew)
     - 15, 1 and 16, 1
     - 14, 1 and 15, 1
     - 14, 1 and 15, 1
     - 16, 1 and 17, 1
     - 
   * - AMI step's CPU, g++ included (s)
     - 15.1
     - 13.9
     - 15.0
     - 14.0
     - 

The model bench of the CI run of commit a0d19ca gave every figure of the table to the digits shown, but the AMI step's CPU (15.7 to 17.1 s there), and ami_agreement passed at every corner. ss_m20c comes within 5 % with little to spare. With the earlier own column, the linear residual alone, the same bits gave an AMI eye 42.9 % above the link model's there, and the reference of that time, a link model without the own edge term and the far level, was about twice the whole link model's eye. The rail difference and the phase gap shrink with the far level's product term, which the hybrid's rebuild is to cut. The committed parameter sets were written by ``python3 ami/make_tables.py`` from the pulse files of the runs in the table, with the codes they trained, and the .ami files are written from them by ``python3 ami/make_tables.py --ami``. The first builds of the model missed by 3.7 % where the bench cut the near-end crosstalk columns at their source's edge (doc/notes/ami-column-start.md).

Margins as drawn and with doubled wires
---------------------------------------

On ASAP7 nothing analog is drawn, so the layout step of the slice is every wire load doubled. The table gives each margin at every corner with the wire loads as drawn and doubled, as drawn / doubled. Each figure is marked schematic (transistors) or model, and the list under the table names its run.

.. list-table:: Margins, as drawn / doubled wires
   :header-rows: 1

   * - Figure
     - Source
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
   * - eye height at the slicer input (mV)
     - schematic
     - 124 / 167 (nominal)
     - 94 / 82
     - 72 / 75
     - 142 / 165 (nominal)
   * - eye width at the slicer input (UI)
     - schematic
     - 0.91 / 0.90 (nominal)
     - 0.88 / 0.80
     - 0.89 / 0.91
     - 0.90 / 0.90 (nominal)
   * - own-signal rejection (dB)
     - schematic
     - 31.8 / 23.5 (nominal)
     - 26.7 / 19.1
     - 27.3 / 22.9
     - 28.0 / 25.1 (nominal)
   * - voltage margin at 1e-12, worse slicer (mV)
     - model
     - 22.5 / 13.1
     - 13.9 / 8.1
     - 1.3 / 2.9
     - 26.0 / 24.1
   * - timing margin at 1e-12, worse slicer (UI)
     - model
     - 0.26 / 0.19
     - 0.20 / 0.13
     - 0.032 / 0.063
     - 0.27 / 0.24
   * - slicer band about the trip, lane's sample (mV)
     - model decks
     - 0.8 / 2.6
     - 2.5 / 5.8
     - 2.5 / 4.1
     - 0.8 / 1.0
   * - deskew step, largest (ps)
     - schematic
     - 1.94 / 2.15
     - 1.94 / 1.91
     - 2.53 / 2.00
     - 2.61 / 2.00
   * - deskew range (ps)
     - schematic
     - 174 / 177
     - 197 / 197
     - 180 / 182
     - 166 / 168
   * - ck180 phase error, worst code (ps)
     - schematic
     - 3.09 / 2.78
     - 5.67 / 4.82
     - 4.12 / 3.46
     - 3.23 / 2.30
   * - residual slicer offset after trim, 20 samples (mV)
     - schematic
     - 2.8 / 2.4
     - 2.2 / 2.5
     - 2.4 / 2.1
     - 3.4 / 2.9
   * - energy (pJ/b)
     - schematic
     - 0.47 / 0.50 (nominal)
     - 0.40 / 0.42
     - 0.38 / 0.41
     - 0.57 / 0.59 (nominal)

The runs behind the table:

* As drawn, every figure comes from the CI run of commit a0d19ca: the ``lane`` bench at its worst echo phase and alignment (eye, rejection, energy), the ``model`` bench (margins, the worst of five mismatch samples; band of the lane's sample), the ``deskew`` bench and the ``slicer`` bench. All but the timing margins are those of the CI runs of commits 9e47c49 and da63d2a to the digits shown; the timing margins moved with the error-rate function (doc/notes/model-error-rate.md).
* Doubled, the model's figures come from the CI run of a0d19ca, where the ``model`` bench runs at wire_scale 2 on the lane's sample alone for the stretch rows. The voltage margin at tt_25c, given as 14.4 mV before, was slicer 0's: the worse slicer, ck180, has 13.1 mV, which the model of commit 7d2c5cb also gives on that run's pulse file and codes. The lanes at ss_105c and ss_m20c are the ``lane`` bench of that run at wire_scale 2, at their own worst case, and both printed every figure, with 280 far and 120 own bits and no error.
* The slicer bench with doubled wires ran on commit afacfca, with its sweep fitted each way, as ``signoff sim signoff/niaplex.toml slicer --corner ss_105c --at wire_scale=2`` (build/runs/band/final_ss_105c_w2, a copy of its run folder) and as ``make build/runs/margins_w2/slicer_CORNER.txt``, the targets of ``make margins-doubled``, at the other corners (build/runs/margins_w2/slicer_CORNER). At ss_105c it measured all 20 samples, with bands of up to 4.5 mV at the slicer input, where the single-trip fit before it had refused 17 of them (doc/notes/slicer-bench-band.md). There slicer 0 of sample s14 trains to code 27, beyond the 24 of the project row, which is judged as drawn.
* The doubled lanes at tt_25c and ff_m20c, marked nominal, ran in ``make margins-doubled`` on commit 95553ab at the earlier lanes' phase and patterns, which that target has not been run at since. They trained to rep_slew 2 and 1, with 0 errors over 280 far bits each, and the model of that commit, without the far-level term, put its eye for their bits 2.6 % and 18.3 % from the transistors'. In the CI run of da63d2a the doubled lanes at ss_105c and ss_m20c were 6.1 % and 5.8 % from the model, held by the stretch project row model_eye_agreement_double_wire (at most 20 %). They were 26.6 % and 10.8 % in the CI run of 34c099d at their nominal phase.

The band about the trip comes from the model's slicer trip decks (doc/notes/slicer-sr-latch-band.md), and the model takes half of it off each slicer's voltage margin.

Crossed corners
---------------

The specification's ranges allow conditions that no locked corner holds. ``make crossings`` (benches/crossings.py) runs each block's shortest bench once at five of them, outside the sign-off: slow transistors at −20 °C with the supply at 0.735 V and the passives at 0.85 (ss_m20c_hv_rc085), fast transistors at 105 °C and 0.665 V with the passives at 1.15 (ff_105c_lv_rc115), and the locked slow and fast corners with their passives swapped (ss_105c_rc085, ss_m20c_rc085, ff_m20c_rc115). The crossings are defined in benches/corner.py as a locked corner with some settings changed, and they are not corners of the sign-off. The slicer (20 samples), deskew and model benches (five samples, then the lane's sample alone and with doubled wires) run under ``signoff sim`` at the locked corner with ``--at``, so signoff judges their rows there; the hybrid, transmitter and forwarded-clock driver benches run by the crossing's name. The two dies at different corners (the far end at ff_m20c while the slice is at ss_105c, and the reverse) are not run yet: the far-end bench driver's resistance still follows the slice's res_scale (signoff/pending).

.. list-table:: Crossed corners, schematic and model (``make crossings`` on commit 270c725, build/runs/crossings, outside CI)
   :header-rows: 1

   * - Figure
     - ss_m20c_hv_rc085
     - ff_105c_lv_rc115
     - ss_105c_rc085
     - ss_m20c_rc085
     - ff_m20c_rc115
   * - hybrid pair gain at 0.33 V and at the top of the input range
     - 1.00, 1.07
     - 1.67, 0.81
     - 0.81, 0.83
     - 0.79, 0.85
     - 2.08, 1.31
   * - far step at the slicer (mV)
     - 150
     - 229
     - 112
     - 99
     - 324
   * - residual slicer offset after trim, largest trained code
     - 2.8 mV, 18
     - 2.5 mV, 18
     - 2.0 mV, 22
     - 2.3 mV, 20
     - 6.0 mV, 16
   * - deskew step (largest, smallest), range, monotonic
     - 2.23, 0.73, 169 ps, yes
     - 2.17, 0.53, 188 ps, yes
     - 2.02, 1.13, 197 ps, yes
     - 2.05, 0.90, 180 ps, yes
     - 2.30, **−0.65**, 168 ps, **no**
   * - ck180 phase error, worst code (ps)
     - 3.8
     - 2.9
     - 8.2
     - 4.9
     - 3.9
   * - transmitter: PRBS words through serialiser and driver, read at the pad
     - pass
     - pass
     - pass
     - pass
     - pass
   * - forwarded clock: duty at the partner's ck0 (%), data against clock (ps)
     - 51.4, 2.9
     - 51.0, 1.8
     - 53.8, 2.1
     - 52.4, 3.8
     - 50.7, 1.4
   * - model: training, worst timing margin of five samples (UI), eye height (mV)
     - LOCK, **0.029**, 48
     - LOCK, 0.209, 101
     - LOCK, **0.073**, 47
     - LOCK, **−0.54**, 14
     - LOCK, 0.250, 133

Every block kept working at every crossing: the transmitter sent the right bits, the forwarded clock arrived, the slicers trimmed all 20 samples within the row, and the logic locked on all five samples. Three rows failed where the locked corners meet them (bold): the model's timing margin at all three slow crossings, and the deskew line's monotonic row at ff_m20c with the passives at 1.15, where the carry from code 95 to 96 runs 0.65 ps backwards (2.6 ps forwards at the locked ff_m20c). The ck180 phase error misses at every crossing as at every corner. The slow crossings' margins fall with the hybrid pair's gain: its load resistors scale with the passives while its bias sets the gate voltage from a divider, so the tail current does not follow them, and with resistors at 0.85 on slow transistors the gain falls to 0.79 to 0.85 and the far step at the slicer to 99 to 112 mV, and at ss_m20c_rc085 the eye closes to 14 mV. That is the failure that the hybrid's rebuild with a servo bias, which holds the load drop rather than the gate voltage, is to mend. Neither failure is mended yet, and both stand on the pending list with their figures (doc/notes/crossings-first-run.md).

Training logic
--------------

The logic and its registers are described in doc/logic.rst. Its self-checking bench (tb/logic_bench.py, the ``logic`` bench) first runs the block decks at tt_25c for a pulse file, then runs a plain Icarus reset test and 20 cocotb cases in which two logic instances train each other through the sideband wires, each around its end of the model. The cases run in Verilator, and the reference case runs again in Icarus, whose four states the unknown-output check needs; the bench fails unless the two runs agree in every check, figure and trace (doc/notes/logic-bench-run-time.md).

.. list-table:: Logic bench, tt_25c (``logic`` bench, CI runs of commits 95553ab and 9e47c49, alike)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks
     - 0 of 20 cases
     - 0
   * - cases in which calibration can't succeed, flagged with the right cause
     - 3
     - at least 1
   * - outputs unknown after reset
     - 0
     - 0

The cases are normal training at eight arrival phases across one UI and with the roles swapped, a trim out of range, no echo lag, no whole passing run, a silent partner, a partner that never answers, a far PRBS that starts late, the eye at each end of the deskew range, a receive word clock that stops during the deskew sweep, and a reset of the follower and of the leader in the middle of training. Every case checks that dsk moves by at most one code a word cycle and that no output is unknown. The late-far-PRBS case expects both ends to lock with the near codes centred, and every locked end's slew must leave at most 2 mV more worst-phase echo in the model than its best code. The training trace (doc/training_trace.png, written by tb/plot_training_trace.py) is from the case normal_phase0 of the ``logic`` bench in the CI run of commit 9e47c49 (doc/logic.rst).

.. image:: training_trace.png

Training logic layout
---------------------

The logic (rtl/, top niaplex_logic) is placed and routed by the stock OpenROAD-flow-scripts asap7 flow (flow/config.mk, flow/niaplex_logic.sdc, flow/run_flow.sh, ``make flow``). Synthesis maps to the slow library (0.63 V, 100 °C) through the slang front end, and every later step times both the slow and the fast library (0.77 V, 25 °C) with a derate of 0.95 early and 1.05 late. Every one of the logic's flip-flops has an asynchronous reset, so all of them map to DFFASRHQNx1. The ``flow`` bench (benches/flow_bench.py) runs the whole flow into its run folder and reads route violations, cell count and area from the flow's own reports. It then times the final layout with the flow's extracted parasitics, one library corner at a time, once for each slice corner whose clock timing the SDC holds: ss_105c and ss_m20c against the slow library, ff_m20c against the fast one, each as drawn and with every wire load doubled. Each slack below is the worst of those. The flow's own final report gives one worst slack over both libraries at once, with the latencies of the flow's session, so it can't stand for either corner. The bench also measures the derate on the layout, as the ratio of one setup and one hold path's data delay with and without the SDC's derate.

The bench is part of the sign-off run, on half the machine's cores and at most four, so that it runs four threads on 8 cores and one on 2. One run of the present logic costs 47 to 61 CPU minutes, two thirds to three quarters of it in detailed routing, and its time-out of 180 minutes holds on a 2-core machine too (doc/notes/flow-run-time.md). In the CI run of commit a0d19ca the bench took a slot 14:51 into the sign-off, when the lanes and the deskew benches had freed theirs, because signoff queues it after them and before the model and logic benches. It ran 17:00 at NUM_CORES 4 beside the eight model runs and the logic bench, and ended 32:15 into the sign-off: 18 minutes after the last lane and 4 minutes after the last model run, with 3052 CPU s. The faults then took the sign-off's last 110 s, and CI ended after 2121 s of its 2700. A thread count can't make it end with the lanes, because it can't start before their slots free; more threads would shorten only the last 4 minutes, when it runs alone.

The planted layout fault, the derate left out of the SDC, is not judged on a whole run of the flow, which would cost as much again. The ``flow_constraints`` bench (benches/flow_constraints.py, ``make flow-constraints``) runs the flow's synthesis and floorplan alone, loads the floorplan with the slow library and the SDC in OpenSTA, and prints the derate on a register-to-register path and the period of every clock. Its project rows hold the derate to at least 5 % and the word and gearbox clocks to 1.333 and 0.6665 ns. It takes about 80 CPU seconds, and with the fault's patch it reads a derate of 0.00 %. The locked flow_derate row still judges the routed layout.

The SDC is in picoseconds. Both word clocks run at 1333 ps and both gearbox clocks at 666.5 ps, a hair faster than 750 MHz and 1.5 GHz, so that their periods have a common multiple. The slice's dividers put the transmit clocks behind ck_tx6 and the receive clocks behind ck0, and the SDC gives each as a source latency measured on the slice (``make flow-clocks``, benches/flow_clock_delays.py).

.. list-table:: Slice clock timing in the SDC, schematic (``make flow-clocks``, build/runs/flow_clocks and build/runs/flow_clocks_try for ff_m20c)
   :header-rows: 1

   * - Corner and wires
     - ck_tx1g5, ck_tx750 after ck_tx6 (ps)
     - ck_rx1g5, ck_rx750 after ck0 (ps)
     - rxd after the ck_rx1g5 rise (ps)
     - serialiser ck1g5 after ck_tx1g5 (ps)
   * - ss_105c, as drawn / doubled
     - 153.4, 233.3 / 200.2, 305.7
     - 150.4, 229.9 / 199.6, 304.5
     - 46.2 to 47.7 / 66.2 to 72.3
     - 3.6 / 6.7
   * - ss_m20c, as drawn / doubled
     - 138.3, 210.9 / 180.3, 274.9
     - 134.3, 205.4 / 179.3, 273.5
     - 41.7 to 42.8 / 59.4 to 64.8
     - 4.1 / 5.5
   * - ff_m20c, as drawn / doubled
     - 78.8, 120.4 / 95.3, 145.1
     - 75.7, 113.9 / 93.8, 141.3
     - 21.1 to 22.3 / 28.4 to 31.2
     - 4.0 / 4.0

txd is launched on the rising edge of ck_tx1g5 and must meet the serialiser's capture latch, which closes on the falling edge of its own ck1g5, with the 67 ps of setup and 30 ps of hold that the same latch was seen to need in the 2:1 stage. rxd is captured on the falling edge of ck_rx1g5. The two clock domains cross through the Gray FIFO and bus_sync only, so a path between them is held to one word period and is not timed for hold. The sideband inputs, rst_n and role_strap are asynchronous. The code outputs, tx_idle and the sideband outputs must settle within half a word, and the APB port leaves 400 ps of the ck_rx750 cycle outside the logic each way. The flow itself keeps both libraries in one session, where a latency span would set a clock's early edge against its own late one at every port. There each clock takes the ss_m20c latency, and the rest of the word clock's spread behind its gearbox clock goes into their uncertainty (doc/notes/flow-latency-span.md).

.. list-table:: Training logic, routed layout (``flow`` bench in the CI run of commit a0d19ca, RTL and flow/config.mk as commit 9e47c49, whose run outside CI, ``python3 benches/cpu_time.py run python3 benches/flow_bench.py --out build/runs/flow/final --cores 4``, gave the same figures)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - setup slack, slow library, worst slice corner (ns)
     - 0.016
     - at least 0
   * - hold slack, slow library (ns)
     - 0.037
     - at least 0
   * - setup slack, fast library (ns)
     - 0.158
     - at least 0
   * - hold slack, fast library (ns)
     - 0.011
     - at least 0
   * - violations after detailed routing
     - 0
     - 0
   * - derate measured on the layout (%)
     - 5.00
     - at least 5
   * - instances, standard-cell area
     - 17,915 (2084 flip-flops, 2091 tie cells), 2253 µm²
     -
   * - core area, utilisation
     - 4140 µm², 54.4 %
     -
   * - wall time and CPU of the flow's steps at NUM_CORES 4, beside the rest of the sign-off
     - 17:00, 50.2 CPU minutes (the bench 50.9)
     -

Every path of both corners meets its constraint. The slow library's setup slack is 16 ps, on a ck_tx750 path at ss_105c with every wire load doubled. It missed by 563 ps in the run of commit 22151a4, on a path inside train_meas that summed the slew readings of four edges in one word cycle. The measuring windows now register each word's counts before summing them, the own bits before they are counted, and each window's readings before they are summed, and the slew pick compares the signed sums without forming magnitudes (doc/notes/flow-word-clock-setup.md). The echo search now correlates eight lags a window over four windows instead of 32 at once, which took the flow's synthesis from 18,748 to 15,051 cells (doc/logic.rst). Synthesis leaves the adders to ABC rather than mapping them to ripple chains of full adders. Detailed routing took 2399 of the 3175 CPU seconds of the run outside CI (doc/notes/flow-run-time.md). The bench reads the derate on the longest of the 20 worst paths of each kind and prints it to 0.01 %.

.. list-table:: Cells and flip-flops of each instance, generic synthesis with the hierarchy kept (``make flow-modules`` on commit 9e47c49)
   :header-rows: 1

   * - Instance
     - Module
     - Cells
     - Flip-flops
   * - measure
     - train_meas
     - 7416
     - 1207
   * - sequencer
     - train_seq
     - 3201
     - 281
   * - word_fifo
     - gray_fifo
     - 453
     - 175
   * - mission_check
     - prbs7_check
     - 333
     - 29
   * - registers
     - regs
     - 293
     - 68
   * - receive_gearbox
     - rx_gearbox
     - 146
     - 48
   * - control_sync
     - bus_sync
     - 141
     - 137
   * - status_sync
     - bus_sync
     - 135
     - 131
   * - deskew_ramp
     - dsk_ramp
     - 73
     - 7
   * - link_sideband
     - sideband
     - 65
     - 34
   * - generator
     - prbs7_gen
     - 40
     - 23
   * - transmit_gearbox
     - tx_gearbox
     - 36
     - 26
   * - four reset synchronisers
     - reset_sync
     - 8
     - 8
   * - glue in niaplex_logic
     - niaplex_logic
     - 66
     - 18
   * - total
     -
     - 12406
     - 2192

The command is ``yosys -q -p "read_slang --keep-hierarchy rtl/*.sv; synth -top niaplex_logic; tee -q -o build/flow_modules/stat.json stat -json"`` with the files in name order. Kept apart, the modules hold 2192 flip-flops and 12,406 generic cells. Flattened, as the flow synthesises, yosys merges equal registers and gives 2091 flip-flops and 11,682 cells (``make logic-synth`` on the same commit). On commit ea38a84 (the same command), before the echo search took eight lags a window and the measuring windows their pipeline registers, train_meas held 12,244 cells and 1087 flip-flops, and the whole logic 17,356 and 2054.

The routed layout (doc/logic_layout.png, written by flow/plot_layout.py from 6_final.gds of the run in the table) shows metal 1 to 7. The power grid's straps run on M5 (red, upright) and M6 (violet, across).

.. image:: logic_layout.png

Slicer offset after trim
------------------------

The slicer bench (benches/slicer.py) puts a named mismatch sample on every device of the hybrid pair, both StrongARM slicers and their SR latches, by DELVTRAND at 22 mV/√fins (doc/notes/slicer-mismatch-sample.md). The hybrid is driven from the silent slice's own pad and replica levels and source resistances, which benches/idle_offset.py measures at the corner first, so the bench sees the same static term as the lane (doc/notes/slicer-systematic-offset.md). Each sample is trimmed by the logic's successive approximation (6 bits from code 0) at the real 6 GHz clock with both ends silent. The transient is noiseless, so each step takes one decision, and a last deck checks that the final code decides 1 and the next code up 0. Where that check fails, the sample's whole search runs again with the logic's majority of 64 decisions a step. The residual is then found by an input sweep of 16 decisions each way over 20 mV at the hybrid inputs. The SR latch keeps its last bit over a band about the trip, so each direction of the sweep gives its own trip. The residual is the centre of the two, referred to the slicer input by the measured gain, and the band is their difference (doc/notes/slicer-bench-band.md). The bench prints the largest band over the samples as ``band_mv``, which no row judges. The largest trained code over the samples and both slicers is a project row, at most 24 of 32, so that every corner keeps a quarter of the trim range for what the bench does not see.

.. list-table:: Slicer mismatch bench, 20 named samples a corner, schematic (``slicer`` bench, CI run of commit 95553ab)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - worst residual offset after trim (mV)
     - 2.8
     - 2.2
     - 2.5
     - 3.5
     - at most 10
   * - largest trained trim code, either slicer
     - 18
     - 23
     - 21
     - 15
     - at most 24 of 32 (project row)
   * - samples trimmed and measured
     - 20
     - 20
     - 20
     - 20
     - at least 20
   * - one-fin threshold sigma of the samples (mV)
     - 22.0
     - 22.0
     - 22.0
     - 22.0
     - at least 22
   * - ngspice CPU time (minutes)
     - 3.8
     - 4.6
     - 5.2
     - 4.1
     - 

Run again on commit afacfca, which fits each direction of the sweep on its own, the bench gave the same largest codes and residuals of 2.76, 2.20, 2.43 and 3.45 mV, with the largest band 0.46, 0.51, 0.47 and 1.22 mV (tt_25c, ss_105c, ss_m20c, ff_m20c; ``signoff sim signoff/niaplex.toml slicer --corner CORNER``, build/runs/band/final_CORNER, copies of the run folders). The CI run of commit d3443c8 gave the same figures to 0.01 mV. A band under one ramp step (0.6 to 0.9 mV at the slicer input) is within the sweep's resolution.

The one-decision search gave the same 40 codes as the 64-decision search on all 20 samples at tt_25c, with the residuals within 0.45 mV (doc/notes/slicer-bench-run-time.md). It takes 4 to 5 CPU minutes a corner, against 22 to 26 before.

Deskew line
-----------

The deskew line has 64 stages of 4-fin inverters in 16 cells, and each stage carries at most two switched units of 13 fins of slvt NMOS gate (doc/notes/deskew-running-clock.md and deskew-binary-weighting.md). The bench steps the code from 0 to 127 while the clock runs, as the logic moves it, in four transients of 32 codes side by side, and holds each code for ten clock periods (doc/notes/deskew-bench-split.md). At every code it follows the first edge that reaches the pad a period after the step tap by tap down the line and takes the ck180 rise after it, so it checks a running clock through every code change (doc/notes/deskew-bench-run-time.md). At code 0 the clock takes 626 ps from the pad to ck0 at tt_25c, 456 ps at ff_m20c and 891 ps at ss_105c (benches/deskew_clock.py), and the receiver, decoder, line and splitter with the slicer clock buffers draw 0.52 mW at code 0 and 0.66 mW at code 127 at tt_25c.

.. list-table:: Deskew bench at all 128 codes, schematic (``deskew`` bench, CI run of commit 95553ab)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - largest step (ps)
     - 1.94
     - 1.94
     - 2.53
     - 2.61
     - at most 4
   * - range (ps)
     - 174
     - 197
     - 180
     - 166
     - at least 45
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ck180 phase error, worst code (ps)
     - 3.09
     - 5.67
     - 4.12
     - 3.23
     - at most 2 (project row)

The stepped bench agrees with the earlier one, which started a fresh transient for every code, within 0.09 ps of delay and 0.15 ps of ck180 error over all 128 codes at tt_25c (doc/notes/deskew-bench-run-time.md), and costs about a quarter less CPU.

With every wire load doubled the line also carries a running clock at all 128 codes at every corner, with the largest step 1.91 to 2.15 ps, a range of 168 to 197 ps and a ck180 phase error of 2.30 to 4.82 ps (``make deskew-sweep`` on commit c4858e7, whose deskew line this commit keeps, with the stepped bench holding each code for 12 periods, build/runs/deskew/wire_scale_2). The phase error of ck180 is down from 17 ps, but it still misses the 2 ps of the timing budget (doc/notes/deskew-duty-cycle.md) and stands on the pending list. The model takes each slicer's own delay table, so its timing margins carry that error.

Serialiser timing
-----------------

The serialiser's last stage takes the 4:2 stage's even and odd bits into two latches that close on the rise of ck6. The first divider takes ck_tx6 itself, ahead of the two clk_buf cells that make ck6, so the 4:2 bits change near the middle of the ck6 period at every corner and both wire scales. Setup is the time from a change of the even or odd bit to the ck6 rise that closes its latch, and hold the time from the ck6 rise before it to the change, each the worst of 35 captures of own PRBS-9 started as in the lane.

.. list-table:: Serialiser 2:1 stage, schematic (``make serialiser-timing``, build/runs/serialiser_timing, outside CI)
   :header-rows: 1

   * - Corner
     - Wires
     - Setup even / odd (ps)
     - Hold even / odd (ps)
     - Bits taken wrong
   * - tt_25c
     - as drawn / doubled
     - 113.9 / 114.5, 99.4 / 99.9
     - 38.9 / 39.2, 50.4 / 50.7
     - 0 of 70 each
   * - ss_105c
     - as drawn / doubled
     - 90.5 / 91.1, 66.5 / 67.2
     - 54.2 / 54.4, 72.5 / 72.7
     - 0 of 70 each
   * - ss_m20c
     - as drawn / doubled
     - 98.6 / 99.2, 76.8 / 77.4
     - 51.0 / 51.3, 68.4 / 68.6
     - 0 of 70 each
   * - ff_m20c
     - as drawn / doubled
     - 128.4 / 128.9, 119.5 / 120.1
     - 28.8 / 29.1, 35.9 / 36.2
     - 0 of 70 each

With the divider behind the ck6 buffer, as before, ss_m20c with doubled wires left 28.8 ps of setup and 17 of 70 bits were taken wrong, which stopped both doubled-wire lanes (doc/notes/serialiser-setup.md). The latch's own setup need was not measured. It lies between 39 ps, where bits went wrong at ss_105c with doubled wires, and the 66.5 ps that it now has there.

Forwarded-clock driver
----------------------

Each end sends its own 6 GHz transmit clock to the partner on ckf_out, so the partner's clock receiver and deskew line get a clock that is edge-aligned with the data. The driver (xschem/fck_drv.sch) takes ck_tx6 through twelve inversions, the same count as the data path from ck_tx6 through the two clk_buf cells, the 2:1 stage, the pre-driver and the leg, with three stacked stages that slow down with the data path's own stacks at the slow corners. Its output stage is 720 PMOS and 540 NMOS fins (about 10 Ω at tt_25c) with 40 Ω in series in each half, like the data legs, so the forwarded line is source-terminated at about 50 Ω. The driver runs from the slice's vdd, so the lane's energy row counts it. The lane loads ckf_out with the forwarded line, a 150 fF pad and the partner's clock receiver.

.. list-table:: Forwarded clock at the partner's pad, schematic (benches/fck_drv.py, own data into 50 Ω at mid-rail)
   :header-rows: 1

   * - Corner
     - Swing (mV pp)
     - Duty cycle (%)
     - Rise, 20 to 80 % (ps)
     - Data minus clock at the pads (ps)
     - Driver power (mW)
   * - tt_25c
     - 632
     - 49.9
     - 27.4
     - 2.6
     - 2.14
   * - ss_105c
     - 522
     - 50.0
     - 31.1
     - 6.0
     - 1.75

The duty cycle and the data-to-clock skew come from `python3 benches/fck_drv.py --corner CORNER --out build/runs/ser_fck/CORNER_b` after the two inversions were added in front (doc/notes/serialiser-setup.md), outside CI. The swing, rise time and power are from the runs before that change, in a working copy that is gone; the two inversions drive only the old first stage, so they were not run again. The data edges spread over 7 ps (tt_25c) and 15 ps (ss_105c) about that mean, which is the data's own ISI into 50 Ω. ss_m20c and ff_m20c were run only on a scratch deck of the driver alone (49.6 % and 49.9 % duty at the far pad). Most of the 2.14 mW charges the 0.3 pF line and the two pads. The energy row takes the whole figure, 0.18 pJ/b at tt_25c. Where one forwarded clock serves a 16-lane bundle, a lane's share is 0.011 pJ/b. The design steps are in doc/notes/fck-drv-edge-alignment.md.

Idle power
----------

While tx_idle is high the driver terminates the line at mid-rail. Legs 0 to 3 stay on to vdd and legs 4 to 7 to ground, so a steady current runs from vdd to ground through both halves. That current is what a split termination of the legs' own resistance needs, VDD/(4·R_T). At tt_25c the up legs draw 3.48 mA, 99.4 % of the 3.50 mA of a 50 Ω split termination, and over the corners the share follows R_T (41.9 to 59.2 Ω in the block table below), from 84 % at ss_105c to 118 % at ff_m20c. The driver draws nothing beyond its termination, and less idle current would need a termination that is not drawn from vdd and ground, such as a mid-rail supply, which the slice does not have.

The testbench (benches/idle_power.py) builds the silent slice as benches/idle_offset.py does for the static offset: the SST driver with its pre-drivers, the replica with its load and mid-rail reference, the pad clamp and the hybrid, with dq held low and the far end and both neighbours at mid-rail behind their 50 Ω testbench drivers. A 0 V source in the supply pin of each block gives its current at the operating point, and the up and down legs are read from the resistors of their on halves. The replica is off (rep_en low), as in the first offset trim. Two more cases keep everything else the same: the replica on at rep_str 16, and the far end sending one period of PRBS-7 at full swing, with the currents averaged over that period of a transient. The far end's own current comes from its testbench source and is not counted.

.. list-table:: Supply of the silent slice, schematic (``make idle-power`` on commit a46578d, build/runs/idle_power, outside CI)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
   * - idle power, far end silent (mW)
     - 3.28
     - 2.51
     - 2.50
     - 4.35
   * - supply current (mA)
     - 4.69
     - 3.78
     - 3.75
     - 5.92
   * - driver, up legs / down legs (mA)
     - 3.48 / 3.53
     - 2.81 / 2.86
     - 2.87 / 2.91
     - 4.35 / 4.40
   * - driver power, legs and pre-drivers (mW)
     - 2.44
     - 1.87
     - 1.91
     - 3.19
   * - replica off, mid-rail reference / legs (mA)
     - 0.26 / 0.44
     - 0.22 / 0.35
     - 0.22 / 0.36
     - 0.32 / 0.55
   * - hybrid, dividers / amplifier / bias (mA)
     - 0.17 / 0.27 / 0.07
     - 0.14 / 0.21 / 0.06
     - 0.14 / 0.12 / 0.04
     - 0.21 / 0.39 / 0.09
   * - rest of the slice, replica, hybrid and pad clamp (mW)
     - 0.85
     - 0.64
     - 0.59
     - 1.15
   * - idle power, replica on at rep_str 16 (mW)
     - 3.14
     - 2.41
     - 2.38
     - 4.16
   * - idle power, far end sending PRBS-7 (mW)
     - 3.27
     - 2.51
     - 2.49
     - 4.34

The down legs also sink the current that the hybrid's pad divider feeds into the pad, so their figure is a little larger, and it is not added into the power. The pre-drivers and the off halves of the legs draw at most 3.3 µA (ss_105c), and the pad clamp at most 48 nA. The replica draws more when it is off than when it is on with dq low (0.70 against 0.45 mA at tt_25c), because a held leg keeps one half up and the other down across its two 46 kΩ resistors, like the driver at a small scale. A far end that sends moves the pad about mid-rail, and the idle power falls by 0.007 to 0.011 mW, well under 1 %.

The figure counts the blocks that draw current with no clock. It leaves out the serialiser and the transmit clock dividers, the slice's own forwarded-clock driver, the clock receiver, the deskew line, the slicers and the demultiplexer. Through training ck_tx6 and the partner's forwarded clock keep running, and the logic sends its PRBS words into the serialiser while tx_idle is high, so these blocks draw about what they draw when the slice sends, which the lane's energy row counts. Their leakage with the clocks stopped was not measured.

Blocks
------

.. list-table:: Block figures, schematic
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Run
   * - channel
     - loss at 6 GHz, victim between 50 Ω ports
     - 2.51 dB
     - ``channel`` bench, tt_25c
   * - channel
     - pad and ESD capacitance
     - 150.1 fF
     - ``channel`` bench, tt_25c
   * - channel
     - NEXT and FEXT from one neighbour at 6 GHz
     - −29.9 dB and −34.1 dB
     - ``channel`` bench, tt_25c
   * - transmitter
     - R_T high, low, idle
     - 41.9 (ff_m20c) to 59.2 Ω (ss_105c)
     - benches/tx_bench.py, all four corners
   * - transmitter
     - 320 PRBS-7 bits at the pad
     - 0 errors at every corner
     - benches/tx_bench.py
   * - slicer
     - trim step, range at codes −32 and 31
     - 2.11 to 2.96 mV, −69 to +65 mV (ss_m20c) up to −97 to +90 mV (ff_m20c), monotonic
     - benches/rx_offset.py, all four corners
   * - slicer
     - slowest decision of ±5 mV
     - 28.7 (ff_m20c) to 46.2 ps (ss_105c)
     - benches/rx_resolve.py
   * - receiver
     - 320 PRBS-7 bits through slicers and demultiplexers, ±100 mV input
     - 0 errors at every corner
     - benches/rx_function.py
   * - replica
     - swing over the 32 strength codes, centre
     - 280 to 524 mV in 7.9 mV steps, 372 to 373 mV
     - benches/replica_levels.py, tt_25c (build/runs/replica/v6/levels2)
   * - replica
     - worst own signal left at the slicer input (half eye), rms rejection, best codes
     - 7.3 (ss_105c) to 11.9 mV (ff_m20c), 26.7 to 29.1 dB, rep_slew 1 at every corner
     - benches/replica_check.py, all four corners (build/runs/replica/v6/check)
   * - replica
     - best rep_slew on the model's own-pulse decks, wire loads as drawn and doubled
     - 1 as drawn at every corner; 2 doubled (1 at ff_m20c); worst-phase residual 7.7 to 18.7 mV as drawn, 12.0 to 25.1 mV doubled
     - own-pulse decks of benches/characterise.py, all four corners, outside CI (doc/notes/hybrid-replica-slew-range.md)
   * - hybrid
     - pair gain, bandwidth, ISI, CMRR at 0.33 V and the top common mode
     - 1.03 to 1.60, 32 to 53 GHz, 0.0 %, 38 to 61 dB
     - ``make hybrid``, all four corners
   * - hybrid
     - pair input offset σ, from each device's threshold shifted in turn
     - 5.4 to 5.5 mV
     - ``make hybrid``, all four corners

The figures of the block benches other than ``channel``, ``deskew``, ``slicer``, ``model``, ``logic`` and ``lane`` come from runs that signoff does not make: they were made with the block benches named, in build/runs of the machine that made them, and are not part of CI.

The hybrid's own figures at both input common-mode ends and all four corners are in the hybrid section (doc/hybrid.rst).

Pad IBIS model
--------------

The data pad is delivered as IBIS 7.0 in ibis/niaplex.ibs. ``make ibis`` (ibis/make_ibis.py) writes it from its own ngspice decks on the schematic netlists at tt_25c, ss_105c and ff_m20c, which fill the typ, min and max columns, and at ss_m20c for a receive model of its own, and the file's header names that command. One component holds the pad under a [Model Selector] of three models, because a tool adds a model's clamp tables to its driving tables, so one model can't describe the pad both while it drives and while it receives. Each receive model names the AMI receive model under [Algorithmic Model] (``Executable Linux_gcc_64 niaplex_rx.so`` and its .ami), and 7.0 is the version that defines every reserved parameter that the .ami files use and matches their AMI_Version. niaplex_pad_receive_ss_m20c holds an ngspice run at ss_m20c in every column (56.9 Ω to 0.336 V, C_comp 269.7 fF, ``make ibis IBIS_JOBS=2`` on commit d95a6cf, build/ibis/ss_m20c), so that a tool can select the ss_m20c parameter set (doc/notes/ibis-no-ami-executable.md).

The drive model (Output) carries the pull-up and pull-down of the SST driver with all eight legs on, swept from −VDD to 2 VDD of the highest supply in 91 rows. Its clamp tables are the pad cell's ESD devices and the hybrid's 4 kΩ divider to vdd. We sweep the driver without the pad cell, and the pad cell and divider without the driver, with their own supply sources so that the part of the current that leaves through vdd goes into [POWER Clamp] and the rest into [GND Clamp]. No current is counted twice: the levels that the I-V tables give into each 50 Ω fixture meet the first and last rows of the V-t tables within 1 mV at every corner. The rising and falling V-t tables run into 50 Ω to ground and to VDD, with dq driven through the serialiser's last 2:1 stage and its clock buffers, and [Ramp] takes the rising edge into ground and the falling edge into VDD. Time 0 of every V-t table is 40 ps after the edge of ck_tx6 starts, at every corner, because the pad does not move before then (doc/notes/ibis-vt-lead.md).

The receive model (Input) is the pad as the far end's signal meets it. The slice never leaves its pad undriven: it sends, or it sits in tx_idle with half the legs up and half down, about 50 Ω to VDD/2. The receive model's clamp tables hold that idle driver, the pad cell and the divider. A pad with its driver off would terminate the far signal in its capacitance and clamps alone, and a tool would see about twice the far signal. The drive model is an Output rather than an I/O for that reason, so that no tool can take it as a receiver. C_comp is the pad's capacitance at 6 GHz with the pad held at VDD/2, the mean of driving high and low for the drive model (237.5 and 264.4 fF at tt_25c) and in tx_idle for the receive model. It is about 100 fF above the pad cell's 150 fF, because the legs hang on the pad as well. Vinl and Vinh are nominal, mid-rail less and plus 58 mV, since the decision is made in the AMI model. The bump and the interposer trace belong to the channel model, so the package is empty.

.. list-table:: Pad IBIS figures, schematic (``make ibis`` on commit abafc19, build/ibis, outside signoff)
   :header-rows: 1

   * - Figure
     - tt_25c (typ)
     - ss_105c (min)
     - ff_m20c (max)
   * - pull-up resistance at VDD/2, slope of [Pullup] (Ω)
     - 50.0
     - 59.2
     - 42.0
   * - pull-down resistance at VDD/2, slope of [Pulldown] (Ω)
     - 50.0
     - 58.5
     - 42.2
   * - rise time, 20 to 80 % into 50 Ω to ground (ps)
     - 10.78
     - 13.28
     - 9.05
   * - fall time, 20 to 80 % into 50 Ω to VDD (ps)
     - 12.34
     - 14.91
     - 10.52
   * - receive termination, slope of the summed clamps at their open-circuit level (Ω)
     - 49.4
     - 58.1
     - 41.6
   * - open-circuit level of the receive model (V)
     - 0.354
     - 0.335
     - 0.373
   * - C_comp, drive and receive model (fF)
     - 251.0
     - 270.3
     - 232.0

The tests in tests/test_ibis.py hold the committed file against a fresh run of the same decks at all three corners, every table and column within 0.1 % of its full scale, and check that pyibis-ami's IBIS reader parses it with all three models and lists the executable of each receive model. A test in tests/test_ami.py opens the .ibs that ``make ami`` places beside the library with pyibis-ami's IBISModel and runs AMI_Init through the files that it names. They also end the project's channel and far bench driver in the receive model (its two clamp tables summed into one table-driven current, and C_comp) and, in a second deck, in the slice's own silent front end as the model's far deck has it. At tt_25c the far pulse at the near pad peaks at 139.3 mV into the slice and 139.7 mV into the receive model (+0.24 %), the two pulses are nowhere more than 2.24 % of the peak apart, and both idle at 0.3525 V (``make ibis`` on commit abafc19, build/ibis/pulse). The test allows 2 % on the peak and 4 % anywhere. The drive model's clamps, the pad with its driver off, give a pulse 2.28 times as high on the same deck and fail it. Together the decks take about 40 CPU seconds (doc/notes/ibis-run-time.md).

Deviations from the plan
------------------------

* The deskew code has 7 bits and 127 unit loads, grouped binary-weighted rather than thermometer-decoded: dsk6 switches one unit on every one of the 64 stages, dsk5 to dsk2 take whole cells, and the last cell holds dsk1, dsk0 and a spare. In a schematic the unit loads are equal, so the steps stay monotonic, and the decoder is seven buffers.
* The hybrid pair's gain is 1.0 to 1.6, not 2. With V_GS held near 0.26 V and I·R_L near 0.1 V the gain can't exceed (gm/Id)·I·R_L. PMOS bleed sources that carry part of the pair's current past larger loads gave 2.07 small-signal gain at tt_25c, but an output can rise only by its 56 to 92 mV drop below vdd, so a full far swing compressed and the model missed the transistors by 25 % at tt_25c (doc/notes/hybrid-gain-headroom.md). The first cut stands, and the far signal at the slicer is smaller than the voltage budget assumes.
* The hybrid pair's input offset σ is 5.4 to 5.5 mV against 4.5 mV in the plan, which holds for 48 fins a side; the pair has 32. The trim takes it out with the slicers' own offsets.
* The replica load is about 1.3 times k·(R_line + R_T), because the centre strength code drives 52 of the 67 units and the hybrid divider loads the node.
* The replica's 67 units are built as six binary-weighted legs (1 to 16 on rep_str and 36 fixed), and mid_ref returns the load to 0.286 VDD through 500 Ω, well below VDD/2, because the hybrid divider lifts the 330 Ω replica node about 19 mV more than the 29 Ω pad. The silent slice then leaves −0.40 to +0.50 mV at the slicer input over the corners (benches/idle_offset.py, doc/notes/slicer-systematic-offset.md).
* Flip-flops in the demultiplexer are pairs of latches, because a flip-flop retiming slicer 0 on ck180 lost the even bits.
* ck180 lands 3.0 to 5.8 ps from half a period after ck0 at the worst code, against 2 ps in the timing budget (doc/notes/deskew-duty-cycle.md).
* The logic's deskew sweep visits every code rather than every fourth, and its echo-lag search counts agreement only, with a threshold of two thirds (doc/notes/logic-echo-lag-alias.md). The slew search sweeps every code over the whole own edge (doc/notes/logic-slew-coin-toss.md). Training therefore takes 3.47 to 3.73 µs on the model in the CI run of commit 95553ab against the plan's 1300 word cycles (1.7 µs).
* The three logic figures come from one command bench named ``logic`` that runs both the reset test and the cocotb cases, because signoff judges a figure by the name of the bench that prints it.
* The model's own-pulse decks drive the serialiser's last 2:1 stage, its two clock buffers and the first divider rather than the whole transmitter (doc/notes/model-dq-source.md), and the deskew delay table is measured at codes 0, 64 and 127 and interpolated.
* The serialiser's first divider takes ck_tx6 itself and the 2:1 stage's clock passes two clk_buf cells, so the 4:2 bits change near the middle of the ck6 period at every corner and wire scale (doc/notes/serialiser-setup.md).
* The slicer's SR latch is a ratioed slvt latch pulled low directly by skewed input inverters rather than a NOR latch, so a short set pulse flips it (doc/notes/slicer-sr-latch-band.md).
