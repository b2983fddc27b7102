* Niaplex transmitter: serialiser and SST driver

.subckt tx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd vss
Xser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 dq ck_tx1g5 ck_tx750 vdd vss serialiser
Xdrv dq tx_idle pad vdd vss sst_driver

* dq also feeds the replica pre-driver outside this level
Cw_dq dq vss {1f*wire_scale*cap_scale}
.ends tx
