* rxclk stand-in like the one with 1.3 ps at code 64, but line4 never switches at code 64

* The line works again from code 65 on, so the edge that line4 misses at code 64
* is followed by one after the next step.
.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss
Xstamp ckf_pad stamp vdd vss dsk_stub_stamp
X0 stamp vss after0 line0 vss vdd vss dsk_stub_hop base=5p
X1 stamp after0 after1 line1 dsk0 vdd vss dsk_stub_hop base=5p extra=1.2p
X2 stamp after1 after2 line2 dsk1 vdd vss dsk_stub_hop base=5p extra=2p
X3 stamp after2 after3 line3 dsk2 vdd vss dsk_stub_hop base=5p extra=4p
X4 stamp after3 after4 live4 dsk3 vdd vss dsk_stub_hop base=5p extra=8p
X5 stamp after4 after5 line5 dsk4 vdd vss dsk_stub_hop base=5p extra=16p
X6 stamp after5 after6 line6 dsk5 vdd vss dsk_stub_hop base=5p extra=32p
X7 stamp after6 after7 line7 dsk6 vdd vss dsk_stub_hop base=5p extra=64.5p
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
Bline4 line4 vss V = v(dsk6, vss) > v(vdd, vss)/2 && v(dsk0, vss) + v(dsk1, vss) + v(dsk2, vss) + v(dsk3, vss) + v(dsk4, vss) + v(dsk5, vss) < v(vdd, vss)/2 ? 0 : v(live4, vss)
X18 stamp after17 after18 late0 vss vdd vss dsk_stub_hop base=2.5p
B180 ck180 vss V = v(vdd, vss) - v(late0, vss)
.ends
