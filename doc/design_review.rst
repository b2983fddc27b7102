Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases through it, a second reading of the plan against the specification, with no simulation, found four more cases, and a reading of the revised training, sideband and model chain against the first lane's measured figures found five more. Later readings of the trained lane, of the slow-corner work and of the views are kept in their own sections below. Each finding is kept here with its failing case, its severity, the fix that the design carries and the test or run that covers it. A run named here is one that this repository makes; where the covering bench is not built yet, the row says so and the item stands on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The slow-corner eye budget used 0.70 V, took ISI off once and used sine-wave crosstalk. At ss (0.665 V) with 20 % ISI, 83 mV of echo at the 12 dB rejection floor and 47 mV of crosstalk, the eye is 11 to 39 mV, below the 60 mV row.
     - serious
     - Source peaking in the hybrid pair (ISI at most 10 % at ss_105c), replica designed for 18 dB, budget redone at 0.665 V (99 mV).
     - The lane's eye at tt_25c: 148 mV and 0.73 UI at the slicer input with 16.8 dB of rejection (``lane`` bench, CI run of signoff). lane.eye_height_mv at ss_105c and ss_m20c in every sign-off run: 67 mV and 86 mV, both above the 60 mV row, with 0.69 and 0.75 UI of width. The model's voltage margin is not built yet. Note that the hybrid pair's gain came out at 1.0 to 1.6, not 1.7, so the far signal at the slicer is smaller than this budget assumes.
   * - 2
     - With the pad at VDD the hybrid node is at VDD and the input device carrying a far 1 leaves saturation when I·R_L is 0.2 V, so a far 1 is compressed only when the own bit is 1.
     - serious
     - I·R_L about 0.1 V, V_GS held at 0.25 to 0.27 V by a bias from a replica input device, and a block bench at 0.33 and 0.735 V of input common mode.
     - Hybrid block bench (``make hybrid``, build/runs/hybrid/bench) at 0.33 V and at the top common mode (0.735 V, clipped to vdd where the node can't reach it) at all four corners: gain 1.03 to 1.60, CMRR 38 to 61 dB, tails keep 82 to 102 mV at 0.33 V. model_eye_agreement is not built yet.
   * - 3
     - The deskew range of 31 steps (46 ps at ff) was shorter than one UI, so the eye-centre search clipped a passing run and landed 7 to 13 ps off centre.
     - serious
     - A longer line of switched MOS-gate unit loads covering more than one UI at every corner, each step at most 4 ps; the code goes to the middle of a whole passing run, never to a run that touches an end.
     - Deskew bench (``deskew``) at all 128 codes and all four corners, stepping the code in one transient while the clock runs and following an edge down the line at every code: in the CI run the reworked line carries a running clock at every code and corner and gives 166 ps (ff_m20c) to 197 ps (ss_105c) of range. Logic bench cases eye_at_low_end and eye_at_high_end (``logic`` bench), in which the eye sits at an end of the range and the code goes to the middle of the whole run.
   * - 4
     - The replica search saw one fixed, unknown phase of the own UI, so strength and slew errors add in both correlations; strength settles wrong (11.3 dB at a 6 ps slew error), and a wrong echo lag gives random signs that pass.
     - serious
     - Echo lag found with the replica off and accepted only above a threshold, strength counted on bits with no own transition, slew on own transitions at the dsk code where they correlate most, strength checked again at the trained phase.
     - Logic bench cases normal_phase0 to normal_phase7 (the own echo at eight phases across one UI, so mid-bit and edge phases both occur) and no_echo_lag (``logic`` bench); lane.rejection_db at every corner.
   * - 5
     - A silent or stuck far end passed the deskew search, since all-zero decisions satisfy a self-synchronising PRBS-7 check, and so does a copy of the own echo. A single symmetric request deadlocks two ends that train at once.
     - serious
     - Leader and follower roles, a request, acknowledge and time-out for every partner mode change, a ones count within 40 to 60 % for a passing window, the own driver silent during deskew.
     - Logic bench cases silent_partner (ends in FAIL with cause deskew), partner_never_answers (FAIL by time-out), and every case trains two logic instances against each other through the sideband wires alone (``logic`` bench).
   * - 6
     - At the 0.45 UI floor of the eye-width row the jitter, half step, duty-cycle error and noise over the edge slope leave 0.10 to 0.12 UI, below the 0.15 UI timing row.
     - serious
     - The transistor eye is designed to 0.6 UI at the slow corner; the model adds the timing terms with noise and jitter stated.
     - model.timing_margin_ui at every corner (``model`` bench), with noise and jitter stated in its output; lane.eye_width_ui at the slow corners and the per-slicer sampling margins from the transistors and the model side by side (``lane`` bench).
   * - 7
     - The CPU budget left out the lane's own characterisation and training and assumed faults on short benches; the whole run came to about 265 CPU minutes.
     - serious
     - Short block decks for the codes, rejection measured in the lane's own transient from a far-silent prefix, faults only on short benches.
     - The CI wall time of each landing, recorded in the README: 1669 s on 8 cores for the first lane, with six lane runs side by side.
   * - 8
     - The offset was trimmed at one replica state and used at another; with strength set by active legs the replica source moved from 215 to 743 ohm and its hybrid node by up to 13 mV after the trim.
     - minor
     - Strength at a constant 400 ohm source, the static divider difference counted in the trim budget, slicer offset sigma at most 12 mV, a second trim after the replica step.
     - Slicer mismatch bench (``slicer``, 20 named samples at every corner, residual after the same successive approximation as the logic); the lane carries the fixed sample named lane in both slicers, their SR latches and the hybrid pair, and its trim codes come from the logic trained on the model, which carries the same sample.
   * - 9
     - Writing a new deskew code in one jump makes a runt 6 GHz half-period.
     - minor
     - dsk moves by one code per word cycle.
     - Every logic bench case checks that dsk moves by at most one code a word cycle outside reset (``logic`` bench).
   * - 10
     - With ideal unit capacitors the deskew step spreads by 2.5 times over corners, close to what the step and range rows allow together.
     - minor
     - MOS-gate unit loads, both extreme corners run first.
     - Deskew bench at all four corners (``signoff sim`` runs of the bench at each corner; the CI run of this change stopped it at signoff's 30-minute limit): the largest step is 1.96 ps (ss_105c) to 2.64 ps (ff_m20c).
   * - 11
     - The voltage budget used the high-frequency own swing where the DC share at 0.665 V is 388 mV, overstating the eye by about 16 mV.
     - minor
     - Folded into finding 1.
     - As finding 1.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Nothing checked the data that the slice transmits. A swapped 4:2 input or a missed 8:4 setup sends wrong bits, the replica (fed from the same 2:1 output) cancels them, and every row still passes.
     - serious
     - The bit order is stated (txd[0] leaves first, rxd[0] is the earliest received bit). The lane recovers the slice's own bits at the far bump while the far end is silent, compares them with txd and adds the mismatches to lane.errors.
     - The lane bench at every corner: own_errors and own_bits are printed beside errors and bits, and own_errors is added to lane.errors. In the CI run of signoff 256 own bits were compared with 0 errors at each of the four corners.
   * - S2
     - At ff_m20c a 63-step line spans 91 ps. With a 50 ps passing run and a 33 ps gap both touching ends, only the gap can be used, and half a UI from its middle is a number of codes the logic can't know, so the clock lands 12 ps off centre.
     - serious
     - The deskew code has 7 bits (127 unit loads) so that the range exceeds one UI plus the widest passing run at every corner, with each step at most 4 ps. The logic centres only on whole passing runs.
     - Deskew bench at all four corners (range_ps, 166 to 197 ps); logic bench cases normal_phase0 to normal_phase7 and eye_at_low_end, eye_at_high_end.
   * - S3
     - The echo lag is found before deskew. If deskew then moves the clock by a UI or more, the strength check in the finish step correlates with the wrong own bits.
     - serious
     - In the finish step, with the far end silent and the replica off, the echo-lag search is repeated at the trained dsk code before strength is checked.
     - Phases 4 and 5 of the training repeat the echo-lag search at the trained dsk code; logic bench cases normal_phase0 to normal_phase7, over arrival phases spanning one UI.
   * - S4
     - The partner's silence request and acknowledge have no defined path between the dies, so two real slices time out in the first step.
     - serious
     - Sideband request and acknowledge ports on the logic, with their encoding and synchronisers, added to the port table of the logic.
     - The sideband ports of the logic (doc/logic.rst); every logic bench case trains two instances against each other through those ports alone.

Revised training and model chain
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The coarse deskew sweep stopped the receive word clock. At ss_105c the line lost a running 6 GHz clock above code 91, so ck_rx750 stopped, and a sequencer on that clock would freeze and never reach FAIL.
     - serious
     - The line carries a running clock at every code and corner. The sequencer and its time-outs run on the transmit word clock, and the model marks codes without a running clock.
     - Deskew bench at all 128 codes at every corner, with the code stepped while the clock runs, as the logic moves it; the doubled-wire sweep ``make deskew-sweep`` (recorded in doc/notes/deskew-running-clock.md); logic bench case receive_clock_stops, which ends in FAIL by time-out.
   * - 13
     - With one delay table the logic centred one eye. With ck180 17 ps off 180° at ss_105c the odd eye lost most of its margin while a one-table model reported 0.24 UI.
     - serious
     - The slicer clock phase error is held to 2 ps at every code and corner. The model takes separate ck0 and ck180 tables and reports each slicer's margin, and the lane compares each slicer's sampling margin with the model.
     - deskew.phase_error_ps at every corner (a row of the project's configuration, still open at 3.1 to 5.7 ps in the CI run, see the pending list); model.timing_margin_ck0_ui and timing_margin_ck180_ui (``model`` bench); lane.sampling_margin_ck0_ui and ck180 beside the model's (``lane`` bench).
   * - 14
     - The measuring end could not tell when the far PRBS was valid, so the first deskew window failed and a run clipped at its start looked whole; the code landed 15 ps off centre.
     - serious
     - A driving end acknowledges only after its driver has been in the asked mode for the pipeline depth, a measuring end reports its step done before the phase ends, and the codes at both ends of a run are measured again.
     - Logic bench case late_far_prbs, which locks centred after measuring the run ends again.
   * - 15
     - A reset of one end desynchronised the sequencers, because the 2-bit mode named only a driver state.
     - serious
     - A 3-bit phase number on the sideband, 0 meaning restart, and the phase taken returned with the acknowledge and a pass bit.
     - Logic bench cases follower_reset and leader_reset, after which both ends train again to lock.
   * - 16
     - CI could not stay near 30 minutes with a transistor code search in every lane.
     - serious
     - The search is replaced by block decks, the model and the logic trained on it, and the lane starts from a short supply ramp.
     - The CI wall time of each landing, recorded in the README. The chain costs less than the search it replaces, but the slicer bench and the three faults added more than the search saved, so CI is over 30 minutes: 4269 s in the last CI run, with the deskew bench stepped in one transient and the model bench run again with the wire loads doubled (see the README).


Trained lane
------------

After the slice trained itself on the link model and the lane ran at the logic's codes, the design was read again: the netlists, benches, model, logic and tests, once for the circuits and once for the model's equations and the honesty of the gates, with a clean-clone CI run of the same commit and short simulations of single cases. Findings 32 to 37 come from a reading of the revised plan that followed. A finding that later work fixes says so, and its item stays on the pending list until then. The model's agreement with the transistors at ff_m20c fell to 26.0 % with the fixes of findings 19 to 21 and stands on the pending list (doc/notes/model-agreement-ff.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The hybrid pair's bias fixes V_GS from a resistor divider, so its tail current follows the process. At ss_m20c it is 60 µA a side with 53 mV of load drop and 198 mV of V_DS unused (gain 1.02 to 1.11), and at ss_105c the headroom at the top of the input range caps the plain pair near 1.5, against a gain of about two.
     - serious
     - A replica half-circuit servo that holds the load drop at the most the top allows, and a cross-coupled NMOS negative conductance across the loads on a constant-gm bias. Not built yet.
     - Pending item hybrid-gain. The hybrid bench (``make hybrid``) prints the gain at both ends of the common mode at every corner, outside CI.
   * - 18
     - ck180 lands 3.1 to 5.7 ps from 180° (2 ps budgeted), because the splitter matches a pass gate to an inverter, and the error changes sign with code and wire load.
     - serious
     - A duty-cycle loop on the ck180 branch after the splitter (see 35). Not built yet.
     - deskew.phase_error_ps at every corner, on the pending list; ``make deskew-sweep`` with doubled wires gave 2.30 to 4.82 ps (build/runs/deskew/wire_scale_2).
   * - 19
     - With doubled wires the serialiser's 4:2 bits changed 130 ps after a ck6 rise at ss_m20c, 37 ps before the 2:1 latch closed, so 6 of 25 even bits went wrong and both doubled-wire lanes stopped in the transmitter deck.
     - serious
     - The first divider takes ck_tx6 ahead of the ck6 buffers, and the 2:1 stage's clock passes a second clk_buf, so the bits change near the middle of the ck6 period (doc/notes/serialiser-setup.md).
     - ``make serialiser-timing`` at every corner and both wire scales: setup at least 66.5 ps (ss_105c doubled), hold at least 28.8 ps (ff_m20c), no wrong bit. In the CI run of commit d3443c8 the model bench at wire_scale 2 ran at all four corners and both doubled-wire lanes printed every figure, with 0 errors over 280 far and 120 own bits (79.4 mV at ss_105c, 83.5 mV at ss_m20c).
   * - 20
     - At ss_105c with doubled wires the StrongARM resolves 0.83 to 0.98 UI after the clock, the precharge cuts the set pulse short, and the NOR SR latch keeps its last bit over a 41 to 56 mV band about the trip. The model ignored the band.
     - serious
     - Skewed input inverters pull a ratioed slvt latch low directly, so a short set pulse flips it, and the model takes half of the band in the pulse file off each slicer's voltage margin (doc/notes/slicer-sr-latch-band.md).
     - ``python3 benches/characterise.py --trips-only`` at every corner and both wire scales: at most 5.65 mV (ss_105c doubled). model.slicer_band_mv in the CI run of commit d3443c8: 0.8 to 2.5 mV as drawn and 1.0 to 5.8 mV doubled; unit tests with a known band. The slicer bench fits its sweep each way and prints the band (0.46 to 1.22 mV as drawn in that run, up to 4.5 mV at ss_105c doubled on commit afacfca), so it measures all 20 samples there (doc/notes/slicer-bench-band.md).
   * - 21
     - The lane's trained trims were −22 to −28 of −32 on slicer 0 and −14 to −16 on slicer 1. The silent slice left −10 to −17 mV at the slicer input (the hybrid divider lifts the 330 Ω replica node 19 mV more than the 29 Ω pad), the model's trip decks ran at 0.45 V where the hybrid's output sits near 0.6 V, and the slicer bench's Thevenin sources saw neither.
     - serious
     - mid_ref at 0.286 VDD behind the same 500 Ω, the slicer bench fed from the silent slice's measured pad and replica levels, and the trip decks at the hybrid's idle output common mode (doc/notes/slicer-systematic-offset.md).
     - benches/idle_offset.py: −0.40 to +0.50 mV at the slicer input over the corners. Project row slicer_trim_code_max (at most 24 of 32) on the slicer bench at every corner: 15 to 23 in the CI run of commit d3443c8 (27 at ss_105c with doubled wires, where the row is not judged, doc/notes/slicer-bench-band.md). The lane's trims went from −22 to −28 and −14 to −16 to −10 to −16 and −5 to −6.
   * - 22
     - The lane compared the far bits in three orders and kept the best, so a demultiplexer wired reversed or with even and odd swapped passed every row.
     - serious
     - The far and own bits are compared only in the order the slice defines, rxd[0] the earliest (doc/notes/lane-bit-order.md).
     - tests/test_measure.py: a PRBS-7 stream read through the reversed and the swapped wiring finds no alignment, and the defined order gives no error.
   * - 23
     - The lane ran the transistors at whatever codes a failed training left, and checked neither LOCK nor the echo phase, and the logic bench's late-far-PRBS case also passed when the logic gave up with the deskew cause.
     - serious
     - Project rows on the lane for training passed, codes from the logic and the echo phase (within 0.05 UI of the training's), and the late-PRBS case expects LOCK. The slew search counts rising edges only, so its pick is no longer a coin toss between two codes (doc/notes/logic-slew-coin-toss.md), and the model bench trains on five mismatch samples and prints the worst of each figure (doc/notes/model-bench-samples.md).
     - lane_training_passed, lane_codes_from_logic and lane_echo_phase_agreement, met at every corner in the CI run of commit d3443c8 (echo phase within 0.009 UI); logic bench case late_far_prbs, which locks; the model bench's worst over the samples lane and model_a to model_d, every one at rep_slew 1. Their timing margins were 0.24 to 0.31 UI then, and are 0.017 to 0.26 UI in the CI run of commit 34c099d, since the model carries the own response's dependence on the far level, with ss_m20c open (doc/notes/model-far-level.md).
   * - 24
     - The lane's supply is an ideal source, so the driver's data-dependent current never moves the rail that the clock path and the hybrid bias share, and the model's jitter is unchecked.
     - serious
     - A bench supply network in the lane and the model's decks, with ripple and ck0 jitter printed. Not built yet.
     - Later work; the lane still runs on an ideal source.
   * - 25
     - The model interpolates the deskew delays from three codes, so every step is the average step, and the delay at the trained code is never measured.
     - serious
     - Enough codes measured that the trained code's delay and the largest step are measured. Not built yet.
     - Later work.
   * - 26
     - The model's residual offset is only its own trim quantisation, and its noise leaves out the comparator.
     - serious
     - Residual offset the larger of the model's own and a stated 4 mV, and a stated comparator noise. Not built yet.
     - Later work.
   * - 27
     - The forwarded clock is an ideal 50 % bench clock in the model and the lane, while the slice's own driver and the partner's serialiser have duty-cycle and even/odd errors.
     - serious
     - Both taken from the slice's own driver and serialiser as stated timing terms. Not built yet.
     - Later work.
   * - 28
     - CI took 4269 s against the 30-minute aim, with the doubled-wire lanes stopping early. The slicer bench took 22 to 26 CPU minutes a corner and its fault as much again.
     - serious
     - The slicer bench takes one decision a trim step and confirms the result, rerunning a sample with 64 decisions a step where the check fails. The model bench's doubled-wire stage became rows at wire_scale 2, so the model fault reruns only the bench as drawn. The unit tests run on every core, by work stealing. Trainings in Verilator, the deskew sweep split in four, a cache of block decks and the block benches below the lanes.
     - CI wall time and its breakdown in the README: 2581 s in the CI run of commit 34c099d (pytest 60 s, benches 2041 s, faults 474 s), against 5199 s in the run of commit d3443c8. The trainings run in Verilator, the deskew sweep in four transients side by side, the block decks go through a cache keyed on their content, and the block benches run below the lanes, which keep a core each (doc/notes/ci-run-time.md).
   * - 29
     - The far-end bench driver's resistance follows the near end's res_scale, so the replica matches the far termination by construction.
     - minor
     - Crossed corners with the far end at another corner than the slice. Not built yet: the far-end bench driver's resistance still follows the slice's res_scale. The crossings of one die (slow cold at high supply and fast hot at low supply with the passives swapped, and the locked slow and fast corners with their passives swapped) run in ``make crossings``.
     - ``make crossings`` on commit 270c725 (build/runs/crossings, datasheet section "Crossed corners"): every block worked at every crossing; the model's timing margin failed at the three slow crossings with the passives at 0.85 (down to −0.54 UI, the hybrid pair's gain 0.79 to 0.85) and the deskew line stepped back by 0.65 ps at ff_m20c with the passives at 1.15, both on the pending list (doc/notes/crossings-first-run.md). The two-die case is on the pending list as not built.
   * - 30
     - A silent driver burns about 2.45 mW through training, which no figure states.
     - minor
     - The datasheet states the idle power.
     - The datasheet's idle power section: 3.28 mW at tt_25c with the far end silent, 2.44 mW of it in the driver's termination, 2.50 to 4.35 mW over the corners, by block (``make idle-power`` on commit a46578d, build/runs/idle_power). Reading the logic for it showed that the replica ran while the driver was idle; rep_en is now gated by the driver's idle flag (doc/notes/logic-replica-idle.md).
   * - 31
     - The model's pulse decks load the hybrid with slicers held in reset, so their kickback never reaches the model.
     - minor
     - Left to the model's agreement row. The own response is now taken as a function of the far level, from own decks with the far end held at each rail.
     - lane.model_eye_error_pct at every corner. It worsened to 26.0 % at ff_m20c, and neutralising devices across the StrongARM's input pair left the transistors' eye where it was (162.8 against 162.7 mV), so kickback is not the cause. The samples taken just after an own transition were 21.6 % below the model and the rest 4.0 %: the common-mode step of an own edge lowers the hybrid's gain for the far signal, which own decks run with the far end silent can't carry. With the far-level term the model's eye for the lanes' bits is 3.2, 8.2, 2.3 and 8.0 % from the transistors at tt_25c, ss_105c, ss_m20c and ff_m20c, against 2.7, 14.7, 12.3 and 26.0 % without it, on the lanes of commit 6252ac2 (doc/notes/model-agreement-ff.md). The same term takes the model's timing margin at ss_m20c to 0.017 UI, below its row, which stays open until the hybrid's rebuild (doc/notes/model-far-level.md, pending list).
   * - 32
     - The revised boost cell, at g_x·R_L of 0.35 and 17 mV of drop, compresses a full far swing by 13 to 15 %.
     - serious
     - The cell sized for about 35 mV of drop, its current in the servo's replica, compression at most 5 %. Not built yet.
     - Later work, with finding 17.
   * - 33
     - With the static term, a 12 mV σ slicer and a 4.5 mV σ pair at gain 2, a 3σ sample needs the whole ±62 mV trim range.
     - serious
     - Static term removed at its source (finding 21); a 3 mV step at the slowest corner. The step is not resized yet.
     - slicer_trim_code_max at every corner; the step with the hybrid's gain in later work.
   * - 34
     - The CI budget by stage did not close at 45 minutes with the doubled-wire lanes in full.
     - serious
     - As finding 28.
     - As finding 28: 43 minutes with both doubled-wire lanes in full. The flow and the AMI model are still to fit under 60.
   * - 35
     - A duty-cycle loop at the clock receiver would hold the whole deskew line inside it and move ck0 with its correction.
     - serious
     - The loop trims the ck180 branch alone. Not built yet.
     - deskew.phase_error_ps, on the pending list.
   * - 36
     - The servo's replica and the loop's detector carry no mismatch in any bench, and extra model samples assumed pulses that do not depend on the sample.
     - serious
     - hyb_bias and the detector carry the fixed-seed sample, and each extra model sample reruns the decks that it changes. The model part is built: every block deck but the deskew decks runs again for each sample, and those, which the sample moves by 0.02 ps at most, come from the lane sample's (doc/notes/model-bench-samples.md).
     - The model bench's five samples; the rest with findings 17 and 35.
   * - 37
     - Behind the package inductance 10 pF of decoupling alone resonates near 8 GHz.
     - minor
     - 1 nF for the rest of the die's decoupling in the bench supply network. Not built yet.
     - Later work, with finding 24.

Slow-corner work
----------------

The slow-corner work was read again from a clean-clone CI run (green, SIGNOFF OPEN, 1847 s and 233 CPU minutes on 8 cores), its lane waveforms at ss_m20c and at ss_105c with doubled wires, the SR latch, mid-rail reference and serialiser netlists, the slicer bench's trip fit, the deck cache, the pending list and the plots. Findings 43 to 47 come from a reading of the revised plan that followed, and 43, 44 and 47 belong to the IBIS and AMI views, built since.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The block decks went through a content-keyed cache under build/. The model bench took the lane's decks at the same corner, the doubled-wire model at ss_105c and ss_m20c took every deck, and the replica fault took its trip and deskew decks from the unfaulted run, so a slip in the key's narrowing could let a fault pass on stale decks.
     - serious
     - The cache is removed (benches/deck_cache.py and its readers). Every bench and every fault's rerun runs the decks it judges. Decks are shared only among the mismatch samples of one model bench run (doc/notes/deck-cache.md, doc/notes/model-bench-samples.md).
     - The CI run of commit da63d2a (clean clone, 1842 s, 231.9 CPU minutes, SIGNOFF OPEN, exit 1 from the CPU table alone): no cache folder is written, every bench's decks ran in its own run folder, and all three faults were caught on decks simulated with their patched cells (the replica fault took the lane sample's timing margin to −0.54 UI at tt_25c, ss_105c and ff_m20c). The trainings' Verilator build is rebuilt whenever its sources differ, so a fault's patched copy builds its own.
   * - 39
     - The lane ran at the one own-echo phase that its stimulus gave. At ss_m20c it read a 107 mV eye while the model's peak-distortion eye for the same sample was 53 mV, and the dies are mesochronous, so every phase occurs.
     - serious
     - Every lane takes the worst echo phase from its model stage and moves ck_tx6 by 0 to 1 UI so that the echo lands there. The logic trains at that phase, and the echo-phase gate now also fails where the run's echo lag differs from the training's (doc/notes/lane-worst-alignment.md). The old stimulus stays as ``make lane-nominal``.
     - lane rows at the worst echo phase at every corner in the CI run of commit da63d2a (clean clone, 1842 s, 231.9 CPU minutes, SIGNOFF OPEN, exit 1 from the CPU table alone): 0 errors over 272 to 280 bits, eye 124, 94, 72 and 140 mV (tt_25c, ss_105c, ss_m20c, ff_m20c), the echo phase within 0.021 UI of the training's on the same lag. ``make lane-nominal`` on commit b79f2ad read 107 mV at ss_m20c with the earlier stimulus.
   * - 40
     - A 2-core machine would take about two hours for 233 CPU minutes of CI, more with the flow and the AMI model, and a landing past 120 minutes is lost.
     - serious
     - .ci/run prints the CPU of the whole run and of each stage, bench and fault (benches/cpu_time.py). The replica fault is judged on a one-sample model bench (project row timing_margin_lane_sample), and the deskew bench holds each segment of codes only as long as its longest code needs.
     - The CPU table that .ci/run prints, and the README's breakdown: the CI run of commit da63d2a (clean clone, 1842 s, 231.9 CPU minutes, SIGNOFF OPEN, exit 1 from the CPU table alone), of which benches 198.4, faults 29.8 and pytest 3.2. The replica and crossed-trim faults' rows were then narrowed to tt_25c: the CI run of commit 7c935c5 took 1770 s and 222.0 CPU minutes, faults 8.8 of them. The lane's transient is still at 1.5 to 1.9 CPU s a bit against the 1 s aimed at. The CI run of commit 9e47c49 took 1749 s and 218.8 CPU minutes (pytest 3.9, benches 204.1, faults 10.5), those of c267117 and ea38a84 236.6 and 233.6 with the same benches. The flow bench is still outside CI: with the logic's echo search cut to eight lags a window, one run costs 53 to 61 CPU minutes (doc/notes/flow-run-time.md), which the budget can't hold. The flow bench has been in the sign-off since commit a0d19ca, under a budget of 300 CPU minutes (finding 48).
   * - 41
     - The bathtub and the training trace were drawn outside CI from a design that no longer exists.
     - minor
     - Both plots and the eye are drawn again from the CI run that the datasheet names, the bathtub at the corner with the least timing margin, and each names its run.
     - doc/lane_eye_ss_m20c.png from the CI run of commit da63d2a, whose ss_m20c lane figures the CI run of commit 9e47c49 gave to the last digit; doc/bathtub_ss_m20c.png (sample model_b, 0.0002 UI) and doc/training_trace.png from the CI run of commit 9e47c49, each naming its run.
   * - 42
     - The doubled-wire lane at ss_105c was 26.6 % from the model's eye for the same bits, and no row judged it.
     - minor
     - A stretch project row, model_eye_agreement_double_wire, prints the agreement beside the doubled-wire lanes' figures, and a miss stands on the pending list.
     - model_eye_agreement_double_wire in the CI run of commit da63d2a (clean clone, 1842 s, 231.9 CPU minutes, SIGNOFF OPEN, exit 1 from the CPU table alone): 6.1 % (ss_105c) and 5.8 % (ss_m20c) at the doubled lanes' own worst case, so nothing is listed.
   * - 43
     - An AMI model that returns only the far and crosstalk columns and puts the echo, noise and offset into model-specific outputs gives an eye 41 to 70 % high at ss, because no tool applies such outputs.
     - serious
     - The own driver's path to the near pad is one more column of the impulse matrix (model-specific own_column, Max_Init_Aggressors 5, a missing column fails with a message). AMI_Init passes every column through the hybrid's response and returns the own column less the replica at the codes of the smallest worst-phase residual. Noise goes into Rx_GaussianNoise, residual offset and half the band into Rx_Receiver_Sensitivity, and jitter into Rx_Rj, Rx_Dj and Rx_DCD (ami/niaplex_rx.cpp, datasheet section "AMI receive model").
     - model.ami_error_pct, the row ami_agreement, at every corner in the model bench: 0.84 to 2.41 % on the one-sample model bench runs of commit fa09a57 (build/ami_runs/CORNER), and in the CI run named in the README. That reference left out terms of the link model, and the row is now judged on bits against the whole link model (finding 51). Unit tests in tests/test_ami.py: three distinct known columns come back through a known hybrid, the own column less a known replica, and a bad parameter, a missing table and a garbled impulse each return 0 with the reason in the message.
   * - 44
     - An IBIS receive model of the pad with its driver off would give a tool about 2.4 times the far signal.
     - serious
     - ibis/niaplex.ibs, written by ibis/make_ibis.py from ngspice at tt_25c, ss_105c and ff_m20c: a drive model (Output, so that no tool can take the pad with its driver off as a receiver) and a receive model whose clamps are taken with tx_idle and the hybrid's divider attached, under a model selector.
     - tests/test_ibis.py in every CI run: the file parses in pyibis-ami's reader, every I-V and V-t table lies within 0.1 % of full scale of a fresh ngspice run, and the project's channel ended in the receive model gives the near-pad pulse of the slice's own front end at tt_25c (139.7 against 139.3 mV, +0.24 % at the peak, ``make ibis`` on commit 99ffed3), where a pad with its driver off gives 2.28 times the peak.
   * - 45
     - A lane at the worst echo phase still runs unaligned PRBS, so the echo and both neighbours reach their worst together in about 0.4 % of runs, and the slow-corner eye row would pass where the model says the eye is small.
     - serious
     - The model stage chooses two target far bits on the far PRBS-7's worst ISI runs and, source by source, the own PRBS-9 and each neighbour's PRBS-15 start state that pulls hardest against them. The near-end neighbours keep the near die's bit grid and the far-end ones the far die's. The model prints its eye for the run's bits beside the peak-distortion eye at the run's instants, and the project row lane_worst_case_reached holds the gap to 2 %.
     - lane_worst_case_reached in the CI run of commit da63d2a (clean clone, 1842 s, 231.9 CPU minutes, SIGNOFF OPEN, exit 1 from the CPU table alone): the run's bits sit −0.3 to 1.1 % above the model's peak-distortion eye at the run's instants at every corner, where the earlier stimulus stays 45 % (tt_25c) and 68 % (ss_m20c) above it (doc/notes/lane-worst-alignment.md). The alignment search has unit tests with known answers (tests/test_alignment.py).
   * - 46
     - The CPU budget did not count the faults, and the fault that must move a model row reran the whole five-sample model bench at three corners (about 40 to 52 CPU minutes).
     - serious
     - As finding 40. The replica fault now reruns the model bench on the lane's sample alone.
     - As finding 40: the replica fault took 11.9 CPU minutes at three corners in the CI run of commit da63d2a, against about 40 to 52 on the five-sample bench, and 2.4 at tt_25c alone in the CI run of commit 7c935c5, where the crossed-trim fault, judged at tt_25c on the project row slicer_residual_offset_typical, took 2.7.
   * - 47
     - pyibis-ami's get_init sets row_size to the whole response and leaves num_aggressors at 0, and a response tabled at 1 ps is stretched when read at another sample interval.
     - serious
     - The bench builds the initializer itself, with num_aggressors set and row_size set after the response (benches/ami_check.py). The model spreads each tap of its hybrid table, tabled at the link model's step, over the caller's grid and scales it by the table's step, and parameter sets are delivered for all four corners, ss_m20c among them (ami/tables/).
     - The row ami_agreement at the link model's step and at 32 samples a UI, both printed and the worse judged: 0.39 to 1.44 % and 0.84 to 2.41 % on the runs of commit fa09a57, and in the CI run named in the README. tests/test_ami.py passes three distinct known columns through the initializer that the bench builds and checks each, at two intervals.

Views
-----

The IBIS and AMI views and the flow were read from a clean-clone CI run (green, SIGNOFF OPEN, 1646 s and 205 CPU minutes on 8 cores, three faults caught), a run of the flow bench outside it, the IBIS file through pyibis-ami's parser, the AMI model's reference eye recomputed from the CI's pulse files, the bathtub recomputed from the pulse file it names and the lanes' training traces. Findings 54 to 58 come from one reading of the revised plan that followed, which worked cases through it on the CI run's pulse files and pyibis-ami's own code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The flow bench was outside the sign-off, so no landing routed or timed the logic. CI took 205 to 237 CPU minutes without it and the flow takes 53 to 61 more, against a budget of 240.
     - serious
     - CI's budget is 300 CPU minutes with the faults and under 45 minutes of wall time on 8 cores, both printed by .ci/run. The flow bench is declared in the sign-off and runs on half the machine's cores, at most four.
     - The six flow rows in the CI run of commit a0d19ca (all six met: setup 0.0156 and 0.1583 ns, hold 0.0370 and 0.0112 ns at the slow and fast library, 0 violations, derate 5.00 %, in 17:00 of wall time and 50.9 CPU minutes at NUM_CORES 4, ending 4 minutes after the last model run). ``signoff sim signoff/niaplex.toml flow --corner tt_25c`` on commit e9eedee gave the figures of the run outside CI of commit 9e47c49 to the last digit in 1058 s and 49.4 CPU minutes (doc/notes/flow-run-time.md).
   * - 49
     - Only three of the four faults ran, because the layout fault (the derate left out of the SDC) would rerun the whole flow.
     - serious
     - The flow constraints bench runs the flow's synthesis and floorplan, loads the SDC in OpenSTA and prints the derate on a register-to-register path and every clock period. The fault is judged on the project row flow_constraints_derate, and the locked flow_derate row still judges the routed layout.
     - The fault flow_sdc_no_derate in the CI run of commit a0d19ca (caught by flow_constraints_derate, 0 % against at least 5, in 1.2 CPU minutes; the unpatched bench read 5.00 % and the four clock periods that the SDC sets). On a patched copy of commit 3f40d72 the bench read 0.00 % against 5.00 % unpatched, in 78 to 83 CPU s. tests/test_flow_constraints.py holds the log reader to known answers, both orders and garbled logs.
   * - 50
     - The IBIS file named no AMI model, so a channel tool that loads it gets a plain input buffer, and [IBIS Ver] 5.1 sat under an .ami of AMI_Version 7.0.
     - serious
     - Each receive model carries [Algorithmic Model] with ``Executable Linux_gcc_64 niaplex_rx.so`` and its .ami, and the file is IBIS 7.0, which defines every reserved name that the .ami files use (doc/notes/ibis-no-ami-executable.md).
     - tests/test_ibis.py (the written and the committed file list the executable of each receive model through pyibis-ami's parser) and tests/test_ami.py (a broken library name, .ami name or platform fails) in every CI run.
   * - 51
     - The AMI row compared the model with a link model that had neither the own edge term nor the own response's dependence on the far level, about twice the whole link model's eye at ss_m20c.
     - serious
     - The row's reference is the whole link model's eye for the same bits (Link.eye_for_bits), and the own column that AMI_Init returns is a linear stand-in for the level-dependent residual (doc/notes/ami-on-bits.md).
     - model.ami_error_pct at every corner in the CI run of commit a0d19ca (0.20 % at tt_25c, 1.42 % at ss_105c, 4.18 % at ss_m20c and 3.10 % at ff_m20c, all met). On the same bits the earlier own column was 42.9 % high at ss_m20c.
   * - 52
     - The timing margin row and the bathtub disagreed: 0.0002 UI against 0.073 UI on sample model_b at ss_m20c, because the row took Q times the noise and Q times the jitter off in turn, and the bathtub left out half the slicer band.
     - serious
     - One error-rate function (model.budget.error_rate, Link.error_rate) combines the noise and the random jitter as distributions, with half the band and the deskew table's interpolation error as shifts. The row reads its 1e-12 crossing and the bathtub plots it (doc/notes/model-error-rate.md).
     - tests/test_model.py: a linear edge whose 1e-12 point lies Q·sqrt(σn² + (s·σj)²)/s inside the zero crossing, more than 1 ps from the summed answer. tests/test_bathtub.py: the plotted crossing within 0.005 UI of the printed margin. The row in the CI run of commit a0d19ca (0.259, 0.200, 0.032 and 0.267 UI at tt_25c, ss_105c, ss_m20c and ff_m20c; ss_m20c stays on the pending list, and doc/bathtub_ss_m20c.png, drawn from that run's pulse file of sample model_b, puts the 1e-12 crossing 0.032 UI from ck0's sampling phase).
   * - 53
     - The lane's training_echo_lag_share read the first window of the last echo search, which never held the chosen lag here, so it printed 0.5 at every corner.
     - minor
     - The lane reads the window that holds the held lag (lag // 8) from the last search and fails where that window is missing or scored below another.
     - tests/test_lane.py with the traces in tests/cases/echo_lag (a held lag that reads 121 of 128, a cut-short search and a lag held outside its window, both of which fail). The lanes of the CI run of commit a0d19ca (training_echo_lag_share 1 on all six lanes, where every lane had printed 0.5 before; the held lags were 8 to 10).
   * - 54
     - The first revision of that function took ck180's duty-cycle error and the deskew step off again, although the sampling instants already hold them, and would have added a stated offset floor beside the trained offset.
     - serious
     - A term is a shift only where neither the instants nor the threshold hold it: half the band, and half a step at a deskew code whose delay was not simulated. A stated offset floor, when added, replaces the trained offset.
     - tests/test_model.py: ck180 moved by 1 and 2.5 ps moves slicer 1's margin by exactly that, the trained offset is counted once, and half a step is taken only at an interpolated code.
   * - 55
     - A peak-distortion AMI row can't judge a linear own column: against the bundled phases it fails by the phase convention alone, and against independent phases it matches by construction.
     - serious
     - The row is judged on 4080 shared far, own and neighbour bits through the returned matrix against the link model's eye for the same bits, with the .ami's noise, sensitivity and jitter applied alike. The bench prints the phase gap and the rail difference as what a linear model leaves out.
     - model.ami_phase_gap_mv and model.ami_rail_difference_mv beside model.ami_error_pct in the CI run of commit a0d19ca (phase gap 5.2 to 13.0 mV and rail difference up to 6.3 mV). tests/test_ami.py holds the bits eye to known pulses and the fitted column to an exactly linear response.
   * - 56
     - The ss_m20c parameter set never reached a tool: a tool applies the .ami's reserved Corner values, never AMI_Init's output, and the model's corner parameter stayed at tt_25c whatever corner the tool ran.
     - serious
     - corner is a Corner-format In parameter over tt_25c, ss_105c and ff_m20c. ss_m20c has its own .ami and its own receive model in the IBIS file. The bench reads the reserved values through pyibis-ami's parameter configurator, as a tool does (doc/notes/ami-corner-reserved.md).
     - tests/test_ami.py: the known reserved values of each corner come from the .ami that a tool reads, a corner read from the wrong file fails, and the delivered .ami files give each corner its own parameter set.
   * - 57
     - A tool that starts from the IBIS file couldn't run the model, because the names resolve against the folder of the .ibs, and a caller that passes the victim alone saw the bare channel after a failure that pyibis-ami ignores.
     - serious
     - ``make ami`` places the .ibs beside the library, the .ami files and the parameter sets. AMI_Init zeroes the matrix on any failure, and the README says that a tool without aggressor columns can't carry the echo (doc/notes/ami-failure-bare-channel.md).
     - tests/test_ami.py in every CI run: IBISModel opens the built folder's .ibs and AMI_Init runs through the files it names at three corners, and a victim-only call, also through get_init, returns zeros.
   * - 58
     - With the flow CI takes about 255 to 270 CPU minutes, which a 2-core machine can't finish in 120 minutes.
     - serious
     - Not taken in full, because the specification requires the flow in every CI. Flow CPU found without weakening anything is taken, and the rest is to come from the lane's transient and the logic's size. Tie cells shared by up to eight set pins cost 21 % more flow CPU and were not kept.
     - .ci/run's CPU figure: 248.4 CPU minutes and 2121 s in the CI run of commit a0d19ca, flow 50.9 and faults 9.7 of them. The tie-cell attempt is in doc/notes/flow-run-time.md (build/runs/flow/tie_groups).
