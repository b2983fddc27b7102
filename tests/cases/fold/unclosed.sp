* a level whose subcircuit is never closed
.subckt legs in out vdd vss
Xa0 in a0 vdd vss inv
Xa1 in a1 vdd vss inv
