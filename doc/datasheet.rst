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

LANE_TABLE

Blocks
------

BLOCK_TABLE

The hybrid's own figures at both input common-mode ends and all four corners are in the hybrid section (doc/hybrid.rst).

Deviations from the plan
------------------------

DEVIATIONS
