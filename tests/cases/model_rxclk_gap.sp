* rxclk level whose line skips line2, for the tap parser of the model's deskew decks
.subckt rxclk ckf_pad dsk0 ck0 ck180 vdd vss
Xrx ckf_pad line0 vdd vss ckf_rx
X1 line0 line1 off0 vdd vss dsk_cell
X2 line1 line3 off1 vdd vss dsk_cell
Xsplit line3 ck0 ck180 vdd vss ck_split
.ends rxclk
