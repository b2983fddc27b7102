* a controlled source, which has no folding rule
.subckt legs in out vdd vss
Xa0 in a0 vdd vss inv
Xa1 in a1 vdd vss inv
E1 out vss a0 vss 2
.ends
