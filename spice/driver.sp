* Niaplex SST driver: eight 400 ohm legs with their pre-drivers

.subckt sst_driver dq tx_idle pad vdd vss

* legs 0 to 3 go up when idle
Xpre0 dq tx_idle vdd g0 vdd vss pre_drv
Xpre1 dq tx_idle vdd g1 vdd vss pre_drv
Xpre2 dq tx_idle vdd g2 vdd vss pre_drv
Xpre3 dq tx_idle vdd g3 vdd vss pre_drv

* legs 4 to 7 go down when idle
Xpre4 dq tx_idle vss g4 vdd vss pre_drv
Xpre5 dq tx_idle vss g5 vdd vss pre_drv
Xpre6 dq tx_idle vss g6 vdd vss pre_drv
Xpre7 dq tx_idle vss g7 vdd vss pre_drv

* legs
Xleg0 g0 pad vdd vss sst_leg
Xleg1 g1 pad vdd vss sst_leg
Xleg2 g2 pad vdd vss sst_leg
Xleg3 g3 pad vdd vss sst_leg
Xleg4 g4 pad vdd vss sst_leg
Xleg5 g5 pad vdd vss sst_leg
Xleg6 g6 pad vdd vss sst_leg
Xleg7 g7 pad vdd vss sst_leg

* wire between leaves
Cw_g0 g0 vss {1f*wire_scale*cap_scale}
Cw_g1 g1 vss {1f*wire_scale*cap_scale}
Cw_g2 g2 vss {1f*wire_scale*cap_scale}
Cw_g3 g3 vss {1f*wire_scale*cap_scale}
Cw_g4 g4 vss {1f*wire_scale*cap_scale}
Cw_g5 g5 vss {1f*wire_scale*cap_scale}
Cw_g6 g6 vss {1f*wire_scale*cap_scale}
Cw_g7 g7 vss {1f*wire_scale*cap_scale}
.ends sst_driver
