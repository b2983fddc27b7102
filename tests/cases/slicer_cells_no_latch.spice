** incomplete: no SR latch, which every sample is scaled over
.subckt strongarm a b vdd vss
N1 a b vss vss nmos_slvt l=20n nfin=1
.ends
.subckt hyb_amp a b vss
N1 a b vss vss nmos_slvt l=20n nfin=1
.ends
