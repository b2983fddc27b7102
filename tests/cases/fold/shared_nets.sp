* two legs alike but for the supply of the second stage: nothing folds
.subckt split in out vdd vdd2 vss
Xa0 in a0 vdd vss inv
Xb0 a0 out vdd vss inv
Xa1 in a1 vdd vss inv
Xb1 a1 out vdd2 vss inv
.ends
