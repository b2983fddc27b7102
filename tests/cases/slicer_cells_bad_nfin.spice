** garbled: a device without a plain nfin
.subckt strongarm a b vdd vss
N1 a b vss vss nmos_slvt l=20n nfin=1
N2 b a vss vss nmos_slvt l=20n nfin={2*k}
.ends
.subckt hyb_amp a b vss
N1 a b vss vss nmos_slvt l=20n nfin=1
.ends
.subckt sr_latch a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
