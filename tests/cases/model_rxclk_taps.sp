* rxclk level with a three-cell line, for the tap parser of the model's deskew decks
.subckt rxclk ckf_pad dsk0 dsk1 ck0 ck180 vdd vss
Xrx ckf_pad line0 vdd vss ckf_rx
X1 line0 line1 off0 vdd vss dsk_cell
X2 line1 line2 off1 vdd vss dsk_cell
X3 line2 line3 off0 vdd vss dsk_cell
Xsplit line3 ck0 ck180 vdd vss ck_split
Cw_line0 line0 vss 1f
.ends rxclk
