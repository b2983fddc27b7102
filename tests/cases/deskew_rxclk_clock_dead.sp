* rxclk stand-in whose taps run but whose ck0 never switches

.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss
X0 ckf_pad line0 vss dsk_stub_copy delay=12p
X1 ckf_pad line1 vss dsk_stub_copy delay=24p
X2 ckf_pad line2 vss dsk_stub_copy delay=36p
X3 ckf_pad line3 vss dsk_stub_copy delay=48p
X4 ckf_pad line4 vss dsk_stub_copy delay=60p
X5 ckf_pad line5 vss dsk_stub_copy delay=72p
X6 ckf_pad line6 vss dsk_stub_copy delay=84p
X7 ckf_pad line7 vss dsk_stub_copy delay=96p
X8 ckf_pad line8 vss dsk_stub_copy delay=108p
Rdead ck0 vss 1k
B180 ck180 vss V = v(vdd, vss) - v(ck0, vss)
.ends
