* Niaplex slice: transmitter, replica hybrid, receiver and forwarded-clock path

.subckt niaplex_slice pad ckf_pad ckf_out ck_tx6
+ txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx1g5 ck_tx750
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck_rx1g5 ck_rx750
+ tx_idle rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 vdd vss

* transmitter and bump
Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd vss tx
Xpad pad vdd vss pad_esd

* replica and hybrid
Xrep dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd vss replica
Xhyb pad rep rxp rxn vdd vss hybrid

* own forwarded clock
Xfck ck_tx6 ckf_out vdd vss fck_drv
Xckout ckf_out vdd vss pad_esd

* forwarded clock and deskew
Xckpad ckf_pad vdd vss pad_esd
Xclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd vss rxclk

* slicers and demultiplexers
Xrx rxp rxn ck0 ck180 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck_rx1g5 ck_rx750 vdd vss rx

* wire between blocks
Cw_pad pad vss {1f*wire_scale*cap_scale}
Cw_rep rep vss {1f*wire_scale*cap_scale}
Cw_rxp rxp vss {1f*wire_scale*cap_scale}
Cw_rxn rxn vss {1f*wire_scale*cap_scale}
Cw_ckf ckf_pad vss {1f*wire_scale*cap_scale}
Cw_ckf_out ckf_out vss {1f*wire_scale*cap_scale}
Cw_ck_tx6 ck_tx6 vss {1f*wire_scale*cap_scale}
.ends niaplex_slice
