* rxclk stand-in like the one at 40 % duty, but ck180 falls 2 ps before ck0 rises

* ck0 rises with the pad's copy at 123.4 ps and falls with the one at 190.068 ps,
* 40 % of the 166.67 ps period later. dsk0 adds 2.5 ps and dsk6 adds 10 ps to
* both. ck180 is the complement of a copy of ck0 that is 2 ps early, and the load
* draws 1 mA.
.subckt rxclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss
X0 ckf_pad line0 vss dsk_stub_copy delay=12p
X1 ckf_pad line1 vss dsk_stub_copy delay=18p
X2 ckf_pad line2 vss dsk_stub_copy delay=24p
X3 ckf_pad line3 vss dsk_stub_copy delay=30p
X4 ckf_pad line4 vss dsk_stub_copy delay=36p
X5 ckf_pad line5 vss dsk_stub_copy delay=42p
X6 ckf_pad line6 vss dsk_stub_copy delay=48p
X7 ckf_pad line7 vss dsk_stub_copy delay=54p
X8 ckf_pad line8 vss dsk_stub_copy delay=60p
X9 ckf_pad line9 vss dsk_stub_copy delay=66p
X10 ckf_pad line10 vss dsk_stub_copy delay=72p
X11 ckf_pad line11 vss dsk_stub_copy delay=78p
X12 ckf_pad line12 vss dsk_stub_copy delay=84p
X13 ckf_pad line13 vss dsk_stub_copy delay=90p
X14 ckf_pad line14 vss dsk_stub_copy delay=96p
X15 ckf_pad line15 vss dsk_stub_copy delay=102p
X16 ckf_pad line16 vss dsk_stub_copy delay=108p
Xrise ckf_pad rise dsk0 dsk6 vdd vss dsk_stub_select delay=123.4p low_extra=2.5p high_extra=10p
Xfall ckf_pad fall dsk0 dsk6 vdd vss dsk_stub_select delay=190.068p low_extra=2.5p high_extra=10p
B0 ck0 vss V = min(v(rise, vss), v(vdd, vss) - v(fall, vss))
Xrise2 ckf_pad rise2 dsk0 dsk6 vdd vss dsk_stub_select delay=121.4p low_extra=2.5p high_extra=10p
Xfall2 ckf_pad fall2 dsk0 dsk6 vdd vss dsk_stub_select delay=188.068p low_extra=2.5p high_extra=10p
B180 ck180 vss V = v(vdd, vss) - min(v(rise2, vss), v(vdd, vss) - v(fall2, vss))
Iload vdd vss 1m
.ends
