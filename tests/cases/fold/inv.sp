* inverter leaf
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=2.4e-7 pdej=2.4e-7
N2 y a vss vss nmos_lvt l=20n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=2.4e-7 pdej=2.4e-7
R1 y vss 1e6
CW1 y vss 0.15f
.ends
