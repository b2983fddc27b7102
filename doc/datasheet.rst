Niaplex datasheet
=================

Niaplex carries 12 Gb/s NRZ in each direction at once over one single-ended interposer bump. This first cut is a schematic on the ASAP7 predictive kit: every block of the data path is transistors with junction areas and estimated wire loads, and nothing is extracted, because on ASAP7 nothing analog is drawn. Each figure below says where it comes from (schematic or model) and names the run that made it. No figure comes from the link model yet, since the model is not built.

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
     - forwarded 6 GHz clock bump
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

Lane at the typical corner
--------------------------

The lane bench (benches/lane.py, the ``lane`` bench of signoff/niaplex.toml) builds one deck of the whole slice: the slice on transistors, the coupled channel with 150 fF pad cells at both ends, the far-end testbench driver (50 Ω, 15 ps edges, silent at VDD/2), the forwarded clock over its own line, both neighbours driven at both ends by independent PRBS-15, the 6 GHz transmit clock through 100 Ω with 15 ps edges, and txd from the logic's stated source (500 Ω, 20 ps edges). The own driver sends PRBS-9 and the far end PRBS-7. The transient starts from the power-up state with the dividers set by .ic, settles for 24 bits, then runs 64 bits with the replica static and 192 with it on (far end and neighbours silent), then 300 bits of far PRBS-7 with the neighbours toggling.

Before that transient the script searches the codes on short transistor decks at the same corner, standing in for the training logic: a successive approximation of each slicer's trim with both ends silent, the replica strength by superposition of two runs and the slew code by four, and the deskew code from the far data's zero crossings at the slicer input and the slicer clock's delay at six codes.

.. list-table:: Lane at the four corners, schematic (``lane`` bench in the CI run of ``signoff run signoff/niaplex.toml``)
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ss_m20c
     - ff_m20c
     - Limit
   * - far-end PRBS-7 bits compared
     - 280
     - 280
     - 280
     - 288
     - at least 254
   * - far-end and own bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - own bits compared at the far bump
     - 256
     - 256
     - 256
     - 256
     -
   * - own transitions
     - 145
     - 144
     - 144
     - 148
     - at least 64
   * - fewest aggressor transitions
     - 133
     - 132
     - 132
     - 137
     - at least 64
   * - own-signal rejection (dB)
     - 16.8
     - 16.6
     - 15.8
     - 17.7
     - at least 12
   * - eye height at the slicer input (mV)
     - 148
     - 67
     - 86
     - 166
     - at least 60 at the slow corners
   * - eye width at the slicer input (UI)
     - 0.73
     - 0.69
     - 0.75
     - 0.83
     - at least 0.45 at the slow corners
   * - energy (pJ/b)
     - 0.28
     - 0.23
     - 0.22
     - 0.34
     - at most 1.0 at tt_25c
   * - codes trim0, trim1, rep_str, rep_slew, dsk
     - −5, −5, 17, 3, 10
     - −6, −6, 16, 3, 23
     - −5, −5, 15, 3, 11
     - −5, −5, 19, 3, 60
     -

The eye is folded on the slicer clock edges over the compared span and labelled by the sent far bits. The far bit that each clock edge decides is found once, as the offset within ±6 bits whose labels agree best with the sign of the slicer input; the lane prints that agreement (eye_label_agreement, 1 at every corner). The slice's own bits are read at the far bump by an ideal testbench receiver, which slices at vdd/2 at the phase within ±½ UI that leaves the most margin, and are compared with txd in their stated order only. The plot (doc/lane_eye_tt.png, written by benches/plot_eye.py) is from the typical lane of the same CI run. The main transient holds 580 simulated bits, and ngspice's devices are silent in a transient, so the figures say nothing about a low error rate.

.. image:: lane_eye_tt.png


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
   * - deskew
     - largest step, range, monotonic
     - 1.70 to 1.85 ps, 177 to 181 ps, yes at tt_25c, ss_m20c and ff_m20c; at ss_105c the running clock is lost above code 91 (codes 0 to 91: 2.76 ps, 151 ps)
     - ``deskew`` bench, all four corners
   * - deskew
     - ckf_pad to ck0 at code 0
     - 385 (ff_m20c) to 765 ps (ss_105c); at ff_m20c the deskew sweep's first edge gives 501 ps, which is not explained yet
     - benches/deskew_clock.py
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
     - 281 to 522 mV in 7.8 mV steps, 374 to 376 mV
     - benches/replica_levels.py, tt_25c
   * - hybrid
     - pair gain, bandwidth, ISI, CMRR at 0.33 V and the top common mode
     - 1.03 to 1.60, 32 to 53 GHz, 0.0 %, 38 to 61 dB
     - ``make hybrid``, all four corners

The figures of the block benches other than ``channel``, ``deskew`` and ``lane`` come from runs that signoff does not make: they were made with the block benches named, in build/runs of the machine that made them, and are not part of CI.

The hybrid's own figures at both input common-mode ends and all four corners are in the hybrid section (doc/hybrid.rst).

Deviations from the plan
------------------------

* The deskew code has 7 bits and 127 unit loads, grouped binary-weighted (bit k switches 2^k units spread evenly over the line) rather than thermometer-decoded. In a schematic the unit loads are equal, so the steps stay monotonic, and the decoder is seven buffers.
* The hybrid pair's gain is 1.0 to 1.6, not 2. With V_GS held near 0.26 V and I·R_L near 0.1 V the gain can't exceed (gm/Id)·I·R_L. The far signal at the slicer is therefore smaller than the voltage budget assumes.
* The replica load is about 1.3 times k·(R_line + R_T), because the centre strength code drives 52 of the 67 units and the hybrid divider loads the node.
* The replica's 67 units are built as six binary-weighted legs (1 to 16 on rep_str and 36 fixed).
* Flip-flops in the demultiplexer are pairs of latches, because a flip-flop retiming slicer 0 on ck180 lost the even bits.
* The duty cycle of ck0 is 51.7 to 60.2 % over corners (up to 17 ps of error at ss_105c against 2 ps in the timing budget). Its cause is not found yet.
* At ss_105c the deskew line loses a running 6 GHz clock above code 91 (doc/notes/deskew-running-clock.md). The lane's search uses codes 0 to 64, which span more than one UI at every corner, and the deskew rows stand open where the running clock dies.
* The lane starts from a power-up state (uic) with the dividers set by .ic, because the operating point of the whole slice does not converge: the deskew line sits at its trip point.
