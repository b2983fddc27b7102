* rxclk stand-in with 5 ps hops, steps of 1.5 ps and 0.5 ps and a 1 ps fall at code 64

* ck180 is the complement of a copy of ck0 that is 3.5 ps early, and 2.5 ps early
* from code 64 on, so the phase error is 3.5 ps and then 2.5 ps.
.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss
Xstamp ckf_pad stamp vdd vss dsk_stub_stamp
X0 stamp vss after0 line0 vss vdd vss dsk_stub_hop base=5p
X1 stamp after0 after1 line1 dsk0 vdd vss dsk_stub_hop base=5p extra=1.5p
X2 stamp after1 after2 line2 dsk1 vdd vss dsk_stub_hop base=5p extra=2p
X3 stamp after2 after3 line3 dsk2 vdd vss dsk_stub_hop base=5p extra=4p
X4 stamp after3 after4 line4 dsk3 vdd vss dsk_stub_hop base=5p extra=8p
X5 stamp after4 after5 line5 dsk4 vdd vss dsk_stub_hop base=5p extra=16p
X6 stamp after5 after6 line6 dsk5 vdd vss dsk_stub_hop base=5p extra=32p
X7 stamp after6 after7 line7 dsk6 vdd vss dsk_stub_hop base=5p extra=62.5p
X8 stamp after7 after8 line8 vss vdd vss dsk_stub_hop base=5p
X9 stamp after8 after9 line9 vss vdd vss dsk_stub_hop base=5p
X10 stamp after9 after10 line10 vss vdd vss dsk_stub_hop base=5p
X11 stamp after10 after11 line11 vss vdd vss dsk_stub_hop base=5p
X12 stamp after11 after12 line12 vss vdd vss dsk_stub_hop base=5p
X13 stamp after12 after13 line13 vss vdd vss dsk_stub_hop base=5p
X14 stamp after13 after14 line14 vss vdd vss dsk_stub_hop base=5p
X15 stamp after14 after15 line15 vss vdd vss dsk_stub_hop base=5p
X16 stamp after15 after16 line16 vss vdd vss dsk_stub_hop base=5p
X17 stamp after16 after17 ck0 vss vdd vss dsk_stub_hop base=5p
X18 stamp after16 after18 late0 dsk6 vdd vss dsk_stub_hop base=1.5p extra=1p
B180 ck180 vss V = v(vdd, vss) - v(late0, vss)
.ends
