** test cells for the mismatch sampler: one-fin and four-fin devices
.subckt strongarm a b vdd vss
N1 a b vss vss nmos_slvt l=20n nfin=1 asej={9.18e-16*1 }
N2 b a vss vss nmos_slvt l=20n nfin=4
+ asej={9.18e-16*4 }
N3 a b vdd vdd pmos_lvt l=20n nfin=1
N4 b a vdd vdd pmos_lvt l=20n nfin=4
CW1 a vss {wire_scale*cap_scale*0.15f }
.ends
.subckt hyb_amp a b vss
R1 a b {res_scale*750 }
N1 a b vss vss nmos_slvt l=20n nfin=1
N2 b a vss vss nmos_slvt l=20n nfin=4
.ends
.subckt sr_latch a b vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
