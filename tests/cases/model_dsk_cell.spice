** two-inverter deskew cell with one MOS-gate load, for the tap parser of the model's deskew decks
.subckt dsk_cell a y off vdd vss
N1 m1 a vdd vdd pmos_lvt l=20n nfin=2
N2 m1 a vss vss nmos_lvt l=20n nfin=2
N3 off m1 off vss nmos_lvt l=20n nfin=4
N4 y m1 vdd vdd pmos_lvt l=20n nfin=2
+ asej=0
N5 y m1 vss vss nmos_lvt l=20n nfin=2
.ends
