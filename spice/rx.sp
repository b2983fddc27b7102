* Receiver: two StrongARM slicers with SR latches, 1:4 demultiplexers and receive dividers

.subckt rx rxp rxn ck0 ck180 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck_rx1g5 ck_rx750 vdd vss

* slicers: ck0 takes the even bits, ck180 the odd ones
Xsa0 rxp rxn ck0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 op0 on0 vdd vss strongarm
Xsr0 on0 op0 s0 s0b vdd vss sr_latch
Xsa1 rxp rxn ck180 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 op1 on1 vdd vss strongarm
Xsr1 on1 op1 s1 s1b vdd vss sr_latch

* receive dividers: 3 GHz, 1.5 GHz and 750 MHz, each toggling on the rising edge
* The dividers have no reset. A bench sets their state nodes (xdiv3.st, xdiv1g5.st,
* xdiv750.st) with .ic for a deterministic start. The logic finds the word boundary.
Xdiv3 ck0 d3 d3b vdd vss clk_div2
Xbuf3 d3 c3 c3b vdd vss clk_buf
Xdiv1g5 c3 d1g5 d1g5b vdd vss clk_div2
Xbuf1g5 d1g5 ck_rx1g5 c1g5b vdd vss clk_buf
Xdiv750 ck_rx1g5 d750 d750b vdd vss clk_div2
Xbuf750 d750 ck_rx750 c750b vdd vss clk_buf

* dummy divider, so ck180 carries the same gate load as ck0
Xdummy ck180 dd dbd vdd vss clk_div2

* retime the even decision to the ck180 phase
* The dividers switch just after ck0 rises, which is where s0 changes, so a latch
* open while ck0 is low holds s0 past the next ck0 edge and lines it up with s1.
Xrt s0 ck180 ck0 r0 vdd vss dmx_latch

* 1:2 at 3 GHz, both outputs change on the falling edge of c3
* ea2 holds the bit taken at the rising edge, eb the one taken at the falling edge.
Xe1 r0 c3b c3 e1 vdd vss dmx_latch
Xe2 e1 c3 c3b e2 vdd vss dmx_latch
Xe3 e2 c3b c3 ea2 vdd vss dmx_latch
Xe4 r0 c3 c3b e4 vdd vss dmx_latch
Xe5 e4 c3b c3 eb vdd vss dmx_latch
Xo1 s1 c3b c3 o1 vdd vss dmx_latch
Xo2 o1 c3 c3b o2 vdd vss dmx_latch
Xo3 o2 c3b c3 oa2 vdd vss dmx_latch
Xo4 s1 c3 c3b o4 vdd vss dmx_latch
Xo5 o4 c3b c3 ob vdd vss dmx_latch

* 1:2 at 1.5 GHz, all outputs change on the rising edge of ck_rx1g5
* ea2, oa2, eb and ob carry four consecutive bits, earliest first. rxd0 to rxd3
* take them at the falling edge and rxd4 to rxd7 at the next rising edge.
Xf0a ea2 ck_rx1g5 c1g5b f0a vdd vss dmx_latch
Xf0b f0a c1g5b ck_rx1g5 f0b vdd vss dmx_latch
Xf0c f0b ck_rx1g5 c1g5b rxd0 vdd vss dmx_latch
Xf1a oa2 ck_rx1g5 c1g5b f1a vdd vss dmx_latch
Xf1b f1a c1g5b ck_rx1g5 f1b vdd vss dmx_latch
Xf1c f1b ck_rx1g5 c1g5b rxd1 vdd vss dmx_latch
Xf2a eb ck_rx1g5 c1g5b f2a vdd vss dmx_latch
Xf2b f2a c1g5b ck_rx1g5 f2b vdd vss dmx_latch
Xf2c f2b ck_rx1g5 c1g5b rxd2 vdd vss dmx_latch
Xf3a ob ck_rx1g5 c1g5b f3a vdd vss dmx_latch
Xf3b f3a c1g5b ck_rx1g5 f3b vdd vss dmx_latch
Xf3c f3b ck_rx1g5 c1g5b rxd3 vdd vss dmx_latch
Xr4a ea2 c1g5b ck_rx1g5 r4a vdd vss dmx_latch
Xr4b r4a ck_rx1g5 c1g5b rxd4 vdd vss dmx_latch
Xr5a oa2 c1g5b ck_rx1g5 r5a vdd vss dmx_latch
Xr5b r5a ck_rx1g5 c1g5b rxd5 vdd vss dmx_latch
Xr6a eb c1g5b ck_rx1g5 r6a vdd vss dmx_latch
Xr6b r6a ck_rx1g5 c1g5b rxd6 vdd vss dmx_latch
Xr7a ob c1g5b ck_rx1g5 r7a vdd vss dmx_latch
Xr7b r7a ck_rx1g5 c1g5b rxd7 vdd vss dmx_latch

* wire: slicer clock branches
Cw_ck0 ck0 vss {2f*wire_scale*cap_scale}
Cw_ck180 ck180 vss {2f*wire_scale*cap_scale}

* wire: nets between cells
Cw_op0 op0 vss {1f*wire_scale*cap_scale}
Cw_on0 on0 vss {1f*wire_scale*cap_scale}
Cw_op1 op1 vss {1f*wire_scale*cap_scale}
Cw_on1 on1 vss {1f*wire_scale*cap_scale}
Cw_s0 s0 vss {1f*wire_scale*cap_scale}
Cw_s0b s0b vss {1f*wire_scale*cap_scale}
Cw_s1 s1 vss {1f*wire_scale*cap_scale}
Cw_s1b s1b vss {1f*wire_scale*cap_scale}
Cw_r0 r0 vss {1f*wire_scale*cap_scale}
Cw_d3 d3 vss {1f*wire_scale*cap_scale}
Cw_d3b d3b vss {1f*wire_scale*cap_scale}
Cw_c3 c3 vss {1f*wire_scale*cap_scale}
Cw_c3b c3b vss {1f*wire_scale*cap_scale}
Cw_d1g5 d1g5 vss {1f*wire_scale*cap_scale}
Cw_d1g5b d1g5b vss {1f*wire_scale*cap_scale}
Cw_ck_rx1g5 ck_rx1g5 vss {1f*wire_scale*cap_scale}
Cw_c1g5b c1g5b vss {1f*wire_scale*cap_scale}
Cw_d750 d750 vss {1f*wire_scale*cap_scale}
Cw_d750b d750b vss {1f*wire_scale*cap_scale}
Cw_ck_rx750 ck_rx750 vss {1f*wire_scale*cap_scale}
Cw_c750b c750b vss {1f*wire_scale*cap_scale}
Cw_dd dd vss {1f*wire_scale*cap_scale}
Cw_dbd dbd vss {1f*wire_scale*cap_scale}
Cw_e1 e1 vss {1f*wire_scale*cap_scale}
Cw_e2 e2 vss {1f*wire_scale*cap_scale}
Cw_ea2 ea2 vss {1f*wire_scale*cap_scale}
Cw_e4 e4 vss {1f*wire_scale*cap_scale}
Cw_eb eb vss {1f*wire_scale*cap_scale}
Cw_o1 o1 vss {1f*wire_scale*cap_scale}
Cw_o2 o2 vss {1f*wire_scale*cap_scale}
Cw_oa2 oa2 vss {1f*wire_scale*cap_scale}
Cw_o4 o4 vss {1f*wire_scale*cap_scale}
Cw_ob ob vss {1f*wire_scale*cap_scale}
Cw_f0a f0a vss {1f*wire_scale*cap_scale}
Cw_f0b f0b vss {1f*wire_scale*cap_scale}
Cw_f1a f1a vss {1f*wire_scale*cap_scale}
Cw_f1b f1b vss {1f*wire_scale*cap_scale}
Cw_f2a f2a vss {1f*wire_scale*cap_scale}
Cw_f2b f2b vss {1f*wire_scale*cap_scale}
Cw_f3a f3a vss {1f*wire_scale*cap_scale}
Cw_f3b f3b vss {1f*wire_scale*cap_scale}
Cw_r4a r4a vss {1f*wire_scale*cap_scale}
Cw_r5a r5a vss {1f*wire_scale*cap_scale}
Cw_r6a r6a vss {1f*wire_scale*cap_scale}
Cw_r7a r7a vss {1f*wire_scale*cap_scale}
Cw_rxd0 rxd0 vss {1f*wire_scale*cap_scale}
Cw_rxd1 rxd1 vss {1f*wire_scale*cap_scale}
Cw_rxd2 rxd2 vss {1f*wire_scale*cap_scale}
Cw_rxd3 rxd3 vss {1f*wire_scale*cap_scale}
Cw_rxd4 rxd4 vss {1f*wire_scale*cap_scale}
Cw_rxd5 rxd5 vss {1f*wire_scale*cap_scale}
Cw_rxd6 rxd6 vss {1f*wire_scale*cap_scale}
Cw_rxd7 rxd7 vss {1f*wire_scale*cap_scale}
.ends rx
