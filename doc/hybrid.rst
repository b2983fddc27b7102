Replica and hybrid
==================

The replica driver copies the own signal at one eighth of the main driver's strength, and the hybrid subtracts it from the pad. Pad and replica node each pass through a 2:1 divider toward vdd (2 kΩ and 2 kΩ), so both divider nodes sit at (V + VDD)/2. A degenerated slvt pair with resistor loads takes the difference and drives the two slicers. A far-end 1 makes rxp − rxn positive.

Replica driver
--------------

The replica is 67 units of 26.8 kΩ in parallel, which is 400 Ω. The units are grouped into binary-weighted legs: rep_leg is one unit, and rep_leg2 to rep_leg36 are 2 to 36 units with the fins multiplied and the resistors divided by the weight (generated from rep_leg by xschem/rep_leg_weights.py). The replica levels and the replica check below were run on 67 separate unit legs, before the grouping, and have not been run again since; the grouped legs give the same swing within 1.4 mV with rising edges about 10 ps later (doc/notes/lane-subcircuit-multiplier.md). Each unit is two half legs of 50 kΩ plus 3.9 kΩ (down) or 7.4 kΩ (up) of device resistance. A selected unit lets both halves follow the data. A held unit drives one half high and the other low through hold devices of the same on-resistance, so it sits at VDD/2 behind the same 26.8 kΩ and every unit splits exactly. The source therefore stays at 400 Ω and the centre level stays put at every code. 36 units follow the data whenever rep_en is high, and rep_str[4:0] adds 1, 2, 4, 8 and 16 more. With rep_en low every unit is held.

The pre-driver rep_slew is three inverters, the last with two switched segments of weight 1 and 2 (rep_slew[1:0]). Code 0 leaves the base stage alone, which is the slowest edge and the latest transition. From dq to the replica node the delay is about 55 ps rising and 51 ps falling at tt, which follows the main driver, whose pad also falls a few ps earlier than it rises.

The load rep_load is 400 Ω in series with 860 Ω bypassed by 30 fF, returned to mid_ref, whose two 1 kΩ resistors add 500 Ω. A 15 fF capacitor at the node stands for the pad capacitance. The load is set about 1.3 times above k·(R_line + R_T) because the centre code drives only 52 of 67 units, and it includes the 4 kΩ of the hybrid divider. mid_ref draws 245 µW at tt.

.. list-table:: Replica levels at tt_25c with the divider in place (benches/replica_levels.py, build/runs/hybrid/levels)
   :header-rows: 1

   * - Code
     - Swing (mV)
     - Centre (mV)
   * - str 0
     - 281
     - 374
   * - str 16
     - 405
     - 375
   * - str 31
     - 522
     - 376
   * - rep_en low
     - 0.0
     - 373

The 32 steps are monotonic at 7.8 mV each. The silent replica node sits about 23 mV above VDD/2 because the divider pulls it toward vdd through the 400 Ω source (the pad moves by only 2 mV). That static difference is left to the slicer offset trim.

Echo rejection
--------------

``make replica-check`` drives the main driver (sst_driver) and the replica from the same dq (PRBS-7, 15 ps edges behind 200 Ω) into the victim line of channel3 with a silent 50 Ω far end, with the hybrid loading both nodes. Rejection is the rms of the own signal at the pad over the rms of pad − rep, both taken about their mean, over 36 bits after 12 bits of settling. The node is linear in the number of following units, so runs at str 0 and str 31 give every code by interpolation, and the best code is checked by a direct run.

.. list-table:: Rejection at tt_25c (benches/replica_check.py, build/runs/hybrid/replica3)
   :header-rows: 1

   * - rep_slew
     - Best str
     - Rejection (dB)
     - At str 15 (dB)
   * - 0
     - 12
     - 17.3
     - 16.5
   * - 1
     - 12
     - 18.1
     - 17.4
   * - 2
     - 12
     - 14.2
     - 13.8
   * - 3
     - 12
     - 12.5
     - 12.2

The direct run at str 12, rep_slew 1 gave 17.7 dB against 18.1 dB interpolated, with a static pad − rep of −27 mV. The lane's code search should start at str 12 and rep_slew 1. The replica with its load and reference drew 595 µW and the hybrid 360 µW in that run. The replica check was run at tt_25c only.

Hybrid amplifier
----------------

Each input device is 32 slvt fins (offset σ 3.9 mV) with its own 32-fin tail. The degeneration is 60 Ω with 100 fF across it, and the loads are 750 Ω. hyb_bias sets the tail current by mirroring a 4-fin slvt device whose V_GS is a 0.375 share of vdd (0.249 to 0.276 V over corners). The bias and the pair draw about 0.25 mW and the two dividers about 0.12 mW at tt.

``make hybrid`` runs the bench at every corner. Both divider inputs are driven through 50 Ω, the outputs carry 3 fF of slicer input and 1 fF of wire each, and the measurement code is benches/hybrid_measure.py.

* Gain is the low-frequency differential gain from the divider nodes to rxp − rxn (the pad-to-output gain is half of it).
* Bandwidth is the first frequency where that gain is 3 dB below its low-frequency value.
* ISI is taken from a one-UI pulse built from the step response. It is the sum of the magnitudes of every cursor but the main one, as a percentage of the settled step.
* CMRR is the differential gain over the common-mode-to-differential gain, with a 1σ threshold offset (3.2 mV) on one input device and its tail.

The node common mode is 0.33 V and 0.735 V, with the top clipped to vdd where the divider node can't reach 0.735 V.

.. list-table:: Hybrid bench (benches/hybrid_bench.py, build/runs/hybrid/bench)
   :header-rows: 1

   * - Corner
     - Node common mode (V)
     - Pair gain
     - Bandwidth (GHz)
     - ISI (%)
     - CMRR (dB)
   * - tt_25c
     - 0.330
     - 1.32
     - 38.6
     - 0.0
     - 44.4
   * - tt_25c
     - 0.700
     - 1.29
     - 41.9
     - 0.0
     - 42.4
   * - ss_105c
     - 0.330
     - 1.07
     - 32.5
     - 0.0
     - 45.2
   * - ss_105c
     - 0.665
     - 1.03
     - 35.5
     - 0.0
     - 41.5
   * - ss_m20c
     - 0.330
     - 1.05
     - 32.3
     - 0.0
     - 46.8
   * - ss_m20c
     - 0.665
     - 1.12
     - 33.0
     - 0.0
     - 60.5
   * - ff_m20c
     - 0.330
     - 1.60
     - 47.0
     - 0.0
     - 43.4
   * - ff_m20c
     - 0.735
     - 1.46
     - 53.0
     - 0.0
     - 38.2

The same bench also sends a full-swing far-end step through channel3 into the pad (near end silent, replica stood in by 400 Ω to VDD/2) and measures ISI at the slicer input.

.. list-table:: Far-end step through the channel (build/runs/hybrid/bench/*_far)
   :header-rows: 1

   * - Corner
     - Step at the slicer (mV)
     - ISI at the slicer (%)
     - ISI at the pad (%)
   * - tt_25c
     - 196
     - 3.0
     - 2.9
   * - ss_105c
     - 155
     - 3.3
     - 3.3
   * - ss_m20c
     - 138
     - 2.5
     - 3.3
   * - ff_m20c
     - 242
     - 3.2
     - 3.2

At 0.33 V input the tails keep 82 to 102 mV across them (95 mV at ss_m20c). The pair's V_GS is then 0.24 V, a little under the planned 0.25 V, because the tails run in triode there.

Known shortfalls
----------------

The pair gain is 1.0 to 1.6, not 2. With V_GS held near 0.26 V and I·R_L near 0.1 V the undegenerated gain can't exceed (gm/Id)·I·R_L, about 1.3 to 1.8, so only light degeneration is used and the peaking does little. The ISI is still well inside 10% at every corner, because the channel itself leaves only about 3%. The far signal at the slicer is smaller than the voltage budget assumes (155 mV rather than about 236 mV pp at ss_105c for a full step).
