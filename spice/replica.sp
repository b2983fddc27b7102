* Replica driver: 67 units of 26.8k (400 ohm together) in binary-weighted legs, scaled load and mid-rail reference

.subckt replica dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd vss
xslew dq rep_slew0 rep_slew1 db vdd vss rep_slew

* 36 units always follow the data while rep_en is high
xfix db vdd rep_en rep vdd vss rep_leg36

* weight 1 on rep_str0
xstr0 db rep_str0 rep_en rep vdd vss rep_leg

* weight 2 on rep_str1
xstr1 db rep_str1 rep_en rep vdd vss rep_leg2

* weight 4 on rep_str2
xstr2 db rep_str2 rep_en rep vdd vss rep_leg4

* weight 8 on rep_str3
xstr3 db rep_str3 rep_en rep vdd vss rep_leg8

* weight 16 on rep_str4
xstr4 db rep_str4 rep_en rep vdd vss rep_leg16

xload rep mid vdd vss rep_load
xmid mid vdd vss mid_ref

* nets between blocks
cdb db vss {1f*wire_scale*cap_scale}
cmid mid vss {1f*wire_scale*cap_scale}
.ends
