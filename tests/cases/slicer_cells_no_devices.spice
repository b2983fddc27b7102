** garbled: the slicer holds no transistor
.subckt strongarm a b vdd vss
CW1 a vss 1f
.ends
.subckt hyb_amp a b vss
N1 a b vss vss nmos_slvt l=20n nfin=1
.ends
.subckt sr_latch a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
