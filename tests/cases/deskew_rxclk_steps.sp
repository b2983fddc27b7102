* rxclk stand-in with 10 ps hops, steps of 1.2 ps and 0.8 ps and 1.3 ps at code 64

.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss
Xstamp ckf_pad stamp vdd vss dsk_stub_stamp
X0 stamp vss after0 line0 vss vdd vss dsk_stub_hop
X1 stamp after0 after1 line1 dsk0 vdd vss dsk_stub_hop extra=1.2p
X2 stamp after1 after2 line2 dsk1 vdd vss dsk_stub_hop extra=2p
X3 stamp after2 after3 line3 dsk2 vdd vss dsk_stub_hop extra=4p
X4 stamp after3 after4 line4 dsk3 vdd vss dsk_stub_hop extra=8p
X5 stamp after4 after5 line5 dsk4 vdd vss dsk_stub_hop extra=16p
X6 stamp after5 after6 line6 dsk5 vdd vss dsk_stub_hop extra=32p
X7 stamp after6 after7 line7 dsk6 vdd vss dsk_stub_hop extra=64.5p
X8 stamp after7 after8 line8 vss vdd vss dsk_stub_hop
X9 stamp after8 after9 ck0 vss vdd vss dsk_stub_hop
B180 ck180 vss V = v(vdd, vss) - v(ck0, vss)
.ends
