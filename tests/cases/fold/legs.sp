* four identical inverter legs onto out, a fifth with a heavier wire load
.subckt legs in out vdd vss
Xa0 in a0 vdd vss inv
Xb0 a0 out vdd vss inv
Cw_a0 a0 vss 1f
Xa1 in a1 vdd vss inv
Xb1 a1 out vdd vss inv
Cw_a1 a1 vss 1f
Xa2 in a2 vdd vss inv
Xb2 a2 out vdd vss inv
Cw_a2 a2 vss 2f
Xa3 in a3 vdd vss inv
Xb3 a3 out vdd vss inv
Cw_a3 a3 vss 1f
Xa4 in a4 vdd vss inv
Xb4 a4 out vdd vss inv
Cw_a4 a4 vss 1f
Cw_out out vss 1f
.ends
