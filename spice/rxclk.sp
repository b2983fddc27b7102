* Forwarded clock receiver, deskew line and slicer clock splitter

.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss

* receiver
Xrx ckf_pad line0 vdd vss ckf_rx

* load enables, active low
Xdec dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 off0 off1 off2 off3 off4 off5 off6 vdd vss dsk_decode

* deskew line
* 64 inverting stages in 16 cells. A stage carries two units at most, because
* more on a 4-fin stage leaves its edges unsettled at ss_105c and the clock dies
* along the line. The first unit of every stage belongs to dsk6. The second takes
* dsk5 to dsk2 by whole cells, spread along the line, and the last cell holds
* dsk1, dsk0 and a spare that is always off. A whole cell switches at once, so
* every loaded stage but the first has a loaded neighbour and the rise and fall
* stay matched.
X1 line0 line1 off6 off5 off5 off5 off5 vdd vss dsk_cell
X2 line1 line2 off6 off4 off4 off4 off4 vdd vss dsk_cell
X3 line2 line3 off6 off5 off5 off5 off5 vdd vss dsk_cell
X4 line3 line4 off6 off3 off3 off3 off3 vdd vss dsk_cell
X5 line4 line5 off6 off5 off5 off5 off5 vdd vss dsk_cell
X6 line5 line6 off6 off4 off4 off4 off4 vdd vss dsk_cell
X7 line6 line7 off6 off5 off5 off5 off5 vdd vss dsk_cell
X8 line7 line8 off6 off2 off2 off2 off2 vdd vss dsk_cell
X9 line8 line9 off6 off5 off5 off5 off5 vdd vss dsk_cell
X10 line9 line10 off6 off4 off4 off4 off4 vdd vss dsk_cell
X11 line10 line11 off6 off5 off5 off5 off5 vdd vss dsk_cell
X12 line11 line12 off6 off3 off3 off3 off3 vdd vss dsk_cell
X13 line12 line13 off6 off5 off5 off5 off5 vdd vss dsk_cell
X14 line13 line14 off6 off4 off4 off4 off4 vdd vss dsk_cell
X15 line14 line15 off6 off5 off5 off5 off5 vdd vss dsk_cell
X16 line15 line16 off6 off1 off1 off0 vdd vdd vss dsk_cell

* splitter
Xsplit line16 ck0 ck180 vdd vss ck_split

* wire between blocks
Cw_line0 line0 vss {1f*wire_scale*cap_scale}
Cw_line1 line1 vss {1f*wire_scale*cap_scale}
Cw_line2 line2 vss {1f*wire_scale*cap_scale}
Cw_line3 line3 vss {1f*wire_scale*cap_scale}
Cw_line4 line4 vss {1f*wire_scale*cap_scale}
Cw_line5 line5 vss {1f*wire_scale*cap_scale}
Cw_line6 line6 vss {1f*wire_scale*cap_scale}
Cw_line7 line7 vss {1f*wire_scale*cap_scale}
Cw_line8 line8 vss {1f*wire_scale*cap_scale}
Cw_line9 line9 vss {1f*wire_scale*cap_scale}
Cw_line10 line10 vss {1f*wire_scale*cap_scale}
Cw_line11 line11 vss {1f*wire_scale*cap_scale}
Cw_line12 line12 vss {1f*wire_scale*cap_scale}
Cw_line13 line13 vss {1f*wire_scale*cap_scale}
Cw_line14 line14 vss {1f*wire_scale*cap_scale}
Cw_line15 line15 vss {1f*wire_scale*cap_scale}
Cw_line16 line16 vss {1f*wire_scale*cap_scale}
Cw_dsk0 dsk0 vss {1f*wire_scale*cap_scale}
Cw_dsk1 dsk1 vss {1f*wire_scale*cap_scale}
Cw_dsk2 dsk2 vss {1f*wire_scale*cap_scale}
Cw_dsk3 dsk3 vss {1f*wire_scale*cap_scale}
Cw_dsk4 dsk4 vss {1f*wire_scale*cap_scale}
Cw_dsk5 dsk5 vss {1f*wire_scale*cap_scale}
Cw_dsk6 dsk6 vss {1f*wire_scale*cap_scale}
Cw_off0 off0 vss {1f*wire_scale*cap_scale}
Cw_off1 off1 vss {1f*wire_scale*cap_scale}
Cw_off2 off2 vss {1f*wire_scale*cap_scale}
Cw_off3 off3 vss {1f*wire_scale*cap_scale}
Cw_off4 off4 vss {1f*wire_scale*cap_scale}
Cw_off5 off5 vss {1f*wire_scale*cap_scale}
Cw_off6 off6 vss {1f*wire_scale*cap_scale}
.ends rxclk
