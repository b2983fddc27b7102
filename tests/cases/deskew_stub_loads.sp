* Slicer clock loads of the deskew bench as plain capacitors, for the bench tests

.subckt strongarm rxp rxn ck trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss
Cck ck vss 4f
Rp outp vss 1meg
Rn outn vss 1meg
.ends

.subckt sr_latch s r q qb vdd vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends

.subckt clk_div2 ck q qb vdd vss
Cck ck vss 2f
Rq q vss 1meg
Rqb qb vss 1meg
.ends

.subckt dmx_latch d ck ckb q vdd vss
Cck ck vss 0.2f
Cckb ckb vss 0.2f
Rq q vss 1meg
.ends
