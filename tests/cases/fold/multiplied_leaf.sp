* a leaf that already sets a multiplier
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2 m=2
N2 y a vss vss nmos_lvt l=20n nfin=2
.ends
