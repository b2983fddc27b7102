* Forwarded clock receiver, deskew line and slicer clock splitter

.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss

* receiver
Xrx ckf_pad line0 vdd vss ckf_rx

* load enables, active low
Xdec dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 off0 off1 off2 off3 off4 off5 off6 vdd vss dsk_decode

* deskew line
* 32 inverting stages in 8 cells. Every stage carries two units on dsk6 and one
* on dsk5. dsk4 to dsk2 take whole cells for their third units, so every bit
* has as many units on odd stages as on even ones and on each stage position
* within a cell. That keeps the steps even at the carries and the duty cycle
* flat. The last stage carries a spare unit that is always off.
X1 line0 line1 off6 off5 off4 off4 off4 off4 vdd vss dsk_cell
X2 line1 line2 off6 off5 off4 off4 off4 off4 vdd vss dsk_cell
X3 line2 line3 off6 off5 off3 off3 off3 off3 vdd vss dsk_cell
X4 line3 line4 off6 off5 off4 off4 off4 off4 vdd vss dsk_cell
X5 line4 line5 off6 off5 off2 off2 off2 off2 vdd vss dsk_cell
X6 line5 line6 off6 off5 off4 off4 off4 off4 vdd vss dsk_cell
X7 line6 line7 off6 off5 off3 off3 off3 off3 vdd vss dsk_cell
X8 line7 line8 off6 off5 off1 off1 off0 vdd vdd vss dsk_cell

* splitter
Xsplit line8 ck0 ck180 vdd vss ck_split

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
