* Hybrid: matched 2:1 dividers toward vdd into the degenerated slvt pair

.subckt hybrid pad rep rxp rxn vdd vss
xdivp pad np vdd vss hyb_div
xdivn rep nn vdd vss hyb_div
xbias nbias vdd vss hyb_bias
xamp np nn nbias rxp rxn vdd vss hyb_amp

* nets between blocks
cnp np vss {1f*wire_scale*cap_scale}
cnn nn vss {1f*wire_scale*cap_scale}
cnbias nbias vss {1f*wire_scale*cap_scale}
.ends
