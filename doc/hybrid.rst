Replica and hybrid
==================

The replica driver copies the own signal at one eighth of the main driver's strength, and the hybrid subtracts it from the pad. Pad and replica node each pass through a 2:1 divider toward vdd (2 kΩ and 2 kΩ), so both divider nodes sit at (V + VDD)/2. A degenerated slvt pair with resistor loads takes the difference and drives the two slicers. A far-end 1 makes rxp − rxn positive.

Replica driver
--------------

The replica is 67 units of 26.8 kΩ in parallel, which is 400 Ω. The units are grouped into binary-weighted legs: rep_leg is one unit, and rep_leg2 to rep_leg36 are 2 to 36 units with the fins multiplied and the resistors divided by the weight (generated from rep_leg by xschem/rep_leg_weights.py). Each unit is two half legs of 46 kΩ plus about 7.6 kΩ of device resistance, a 2+2-fin PMOS stack up (7.4 kΩ) and a 1+1-fin NMOS stack down (7.8 kΩ). In both stacks the enable device sits at the rail and the data device at the output, so the static sel and selb lines see no data swing (see the note "Replica rising edge late and slow"). A selected unit lets both halves follow the data. A held unit drives one half high through a 1-fin PMOS and the other low through a 1+2-fin NMOS stack, which puts it at the centre of a following unit, so the centre stays put at every code. 36 units follow the data whenever rep_en is high, and rep_str[4:0] adds 1, 2, 4, 8 and 16 more. With rep_en low every unit is held.

The pre-driver rep_slew is three inverters, the last with two switched segments of weight 1 and 2 (rep_slew[1:0]). Code 0 leaves the base stage alone, which is the slowest edge and the latest transition. The first inverter pulls down through only 3 fins, so n1 falls slowly and the rising replica edge is delayed. The main driver's pad rises about 4 ps later in the UI than it falls, and the replica now does the same. At tt_25c, str 16, slew 1 the pad crosses its mid level 51.4 ps after dq rises and 47.2 ps after dq falls, with 14.7 ps and 16.9 ps edges (20 % to 80 %), and the replica node 52.6 ps and 48.5 ps, with 14.3 ps and 16.6 ps edges.

The load rep_load is 400 Ω in series with 860 Ω bypassed by 30 fF, returned to mid_ref, whose 1.75 kΩ and 700 Ω resistors add 500 Ω at 0.286 VDD. The hybrid divider lifts the replica node, which has about 330 Ω behind it, by about 19 mV more than the pad with its 29 Ω, and mid_ref sits this far below VDD/2 to take that back, so the silent slice has no static difference at the hybrid's input (doc/notes/slicer-systematic-offset.md). A 15 fF capacitor at the node stands for the pad capacitance. The load is set about 1.3 times above k·(R_line + R_T) because the centre code drives only 52 of 67 units, and it includes the 4 kΩ of the hybrid divider. mid_ref draws 200 µW at tt.

.. list-table:: Replica levels at tt_25c with the divider in place (benches/replica_levels.py, build/runs/replica/v6/levels2)
   :header-rows: 1

   * - Code
     - Swing (mV)
     - Centre (mV)
     - Source, dq high / low (Ω)
   * - str 0
     - 280
     - 373.3
     - 401 / 415
   * - str 16
     - 405
     - 373.0
     - 399 / 419
   * - str 31
     - 524
     - 372.0
     - 397 / 423
   * - rep_en low
     - 0.0
     - 371.5
     - 403

The 32 steps are monotonic at 7.9 mV each. The source is taken from the drop of the node under a 10 µA probe with the known load removed. It rises a little with the code when dq is low, because the NMOS stack's small-signal resistance near the low level is above its 7.8 kΩ large-signal value. The silent replica node sits about 21 mV above VDD/2 because the divider pulls it toward vdd through the 400 Ω source (the pad moves by only 2 mV). That static difference is left to the slicer offset trim.

Echo rejection
--------------

``make replica-check`` (or benches/replica_check.py with ``--corner``) drives the main driver (sst_driver) and the replica from the same dq (15 ps edges behind 200 Ω) into the victim line of channel3 with a silent 50 Ω far end, with the hybrid loading both nodes. The pattern is 8 zeros, 8 ones, 8 zeros and 32 bits of PRBS-7. The node is linear in the number of following units, so runs at str 0 and str 31 give every code by interpolation, and the best code is checked by a direct run. The bench reports two figures.

* The half-eye term is half the spread of the own signal at the slicer input (rxp − rxn) over every own symbol sequence, at the worst phase of the own UI. It is built from the clean rising and falling steps, whose odd half scales with the symbol and whose even half is added by every transition. This is the own term of the link model's voltage budget, which allows about 21 mV.
* Rejection is the rms of the own signal at the pad over the rms of pad − rep, both taken about their mean, over the last 28 PRBS bits.

The best code is the one with the smallest half-eye term.

.. list-table:: Replica check at slew 1 (benches/replica_check.py, build/runs/replica/v6/check)
   :header-rows: 1

   * - Corner
     - Best str
     - Half-eye term (mV)
     - Rejection (dB)
     - Half-eye term at slew 0 / 2 (mV)
     - Replica power (µW)
   * - tt_25c
     - 16
     - 8.6
     - 29.1
     - 53.3 / 17.9
     - 468
   * - ss_105c
     - 16
     - 7.3
     - 27.1
     - 38.4 / 14.0
     - 373
   * - ss_m20c
     - 15
     - 7.9
     - 26.7
     - 39.9 / 11.9
     - 375
   * - ff_m20c
     - 17
     - 11.9
     - 26.8
     - 70.7 / 26.9
     - 592

The half-eye term and rejection at the best code are from the direct run, and those at the other slew codes are interpolated at their own best strength. Slew 1 is best at every corner. The replica power includes its load and reference. The static pad − rep over the PRBS is −20 to −22 mV, and the lane's code search should start at str 16 and rep_slew 1.

Hybrid amplifier
----------------

Each input device is 32 slvt fins (threshold σ 3.9 mV, so 5.5 mV between the two) with its own 32-fin tail. The degeneration is 60 Ω with 100 fF across it, and the loads are 750 Ω. hyb_bias sets the tail current by mirroring a 4-fin slvt device whose V_GS is a 0.375 share of vdd (0.249 to 0.276 V over corners). The bias and the pair draw about 0.25 mW and the two dividers about 0.12 mW at tt.

``make hybrid`` runs the bench at every corner. Both divider inputs are driven through 50 Ω, the outputs carry 3 fF of slicer input and 1 fF of wire each, and the measurement code is benches/hybrid_measure.py.

* Gain is the low-frequency differential gain from the divider nodes to rxp − rxn (the pad-to-output gain is half of it).
* Bandwidth is the first frequency where that gain is 3 dB below its low-frequency value.
* ISI is taken from a one-UI pulse built from the step response. It is the sum of the magnitudes of every cursor but the main one, as a percentage of the settled step.
* CMRR is the differential gain over the common-mode-to-differential gain, with a 1σ threshold offset (3.2 mV) on one input device and its tail.
* Offset σ is the input-referred offset of the pair for 22 mV/√fins of threshold offset on every device of hyb_amp. The bench shifts each device's threshold by 10 mV in turn, refers the change of rxp − rxn to the divider nodes by the pair gain, and adds the parts in power.

The node common mode is 0.33 V and 0.735 V, with the top clipped to vdd where the divider node can't reach 0.735 V.

.. list-table:: Hybrid bench (benches/hybrid_bench.py, build/runs/hybrid/bench)
   :header-rows: 1

   * - Corner
     - Node common mode (V)
     - Pair gain
     - Bandwidth (GHz)
     - ISI (%)
     - CMRR (dB)
     - Offset σ (mV)
   * - tt_25c
     - 0.330
     - 1.32
     - 38.6
     - 0.0
     - 44.4
     - 5.5
   * - tt_25c
     - 0.700
     - 1.29
     - 41.9
     - 0.0
     - 42.4
     - 5.4
   * - ss_105c
     - 0.330
     - 1.07
     - 32.5
     - 0.0
     - 45.2
     - 5.5
   * - ss_105c
     - 0.665
     - 1.03
     - 35.5
     - 0.0
     - 41.5
     - 5.4
   * - ss_m20c
     - 0.330
     - 1.05
     - 32.3
     - 0.0
     - 46.8
     - 5.4
   * - ss_m20c
     - 0.665
     - 1.12
     - 33.0
     - 0.0
     - 60.5
     - 5.4
   * - ff_m20c
     - 0.330
     - 1.60
     - 47.0
     - 0.0
     - 43.4
     - 5.5
   * - ff_m20c
     - 0.735
     - 1.46
     - 53.0
     - 0.0
     - 38.2
     - 5.5

The same bench also sends a full-swing far-end step through channel3 into the pad (near end silent, replica stood in by 400 Ω to VDD/2) and measures ISI at the slicer input. The settled step at the slicer over the settled step of np − nn is the pair's large-signal gain, which falls below the small-signal gain when the outputs run out of room.

.. list-table:: Far-end step through the channel (build/runs/hybrid/bench/*_far)
   :header-rows: 1

   * - Corner
     - Step at the slicer (mV)
     - Over the node step
     - ISI at the slicer (%)
     - ISI at the pad (%)
   * - tt_25c
     - 196
     - 1.35
     - 3.0
     - 2.9
   * - ss_105c
     - 155
     - 1.10
     - 3.3
     - 3.3
   * - ss_m20c
     - 138
     - 0.98
     - 2.5
     - 3.3
   * - ff_m20c
     - 242
     - 1.64
     - 3.2
     - 3.2

At 0.33 V input the tails keep 82 to 102 mV across them (95 mV at ss_m20c). The pair's V_GS is then 0.24 V, a little under the planned 0.25 V, because the tails run in triode there.

Known shortfalls
----------------

The pair gain is 1.0 to 1.6, not 2. With V_GS held near 0.26 V and I·R_L near 0.1 V the undegenerated gain can't exceed (gm/Id)·I·R_L, about 1.3 to 1.8, so only light degeneration is used and the peaking does little. The ISI is still well inside 10% at every corner, because the channel itself leaves only about 3%. The far signal at the slicer is smaller than the voltage budget assumes (155 mV rather than about 236 mV pp at ss_105c for a full step).

Bleed current sources can raise the small-signal gain to 2 or more, but not the gain for a full far-end swing, because an output can rise by no more than its drop below vdd and a bleed leaves the current-source region with less than about 3 U_T across it. A version with bleeds on a common-mode loop gave a 23 % larger eye at ss_105c but compressed the large symbols at tt_25c enough that the model missed the transistors by 25 % (doc/notes/hybrid-gain-headroom.md). It is not used.

The input-referred offset σ of the pair is 5.4 to 5.5 mV, above the 4.5 mV of the hybrid's budget, which the plan sized for 48 fins a side. The tails add less than 0.3 mV.
