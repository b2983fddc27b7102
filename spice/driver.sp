* Niaplex SST driver: eight 400 ohm legs with their pre-drivers

* The four legs of each idle group are identical and in parallel, so each group
* is one instance with m=4. The simulation is the same as four separate legs
* and runs faster.

.subckt sst_driver dq tx_idle pad vdd vss

* legs 0 to 3 go up when idle
Xpre_up dq tx_idle vdd g_up vdd vss pre_drv m=4
Xleg_up g_up pad vdd vss sst_leg m=4

* legs 4 to 7 go down when idle
Xpre_dn dq tx_idle vss g_dn vdd vss pre_drv m=4
Xleg_dn g_dn pad vdd vss sst_leg m=4

* wire between leaves, four gate nets in each group
Cw_g_up g_up vss {4f*wire_scale*cap_scale}
Cw_g_dn g_dn vss {4f*wire_scale*cap_scale}
.ends sst_driver
