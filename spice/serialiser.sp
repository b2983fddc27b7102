* Niaplex transmit serialiser: 8:4 at 1.5 GHz, 4:2 at 3 GHz, 2:1 at 6 GHz half rate

.subckt serialiser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 dq ck_tx1g5 ck_tx750 vdd vss

* clock tree and dividers
* Xdiv1 takes ck_tx6 ahead of the two ck6 buffers, so the 4:2 bits change near the
* middle of the ck6 period. Clocked from ck6 they reach the 2:1 latches too late with
* doubled wires at the slow corners. Xbuf6e is there for its delay alone, and its yb
* output is left on its wire.
Xbuf6e ck_tx6 ck6e ck6eb vdd vss clk_buf
Xbuf6 ck6e ck6 ck6b vdd vss clk_buf
Xdiv1 ck_tx6 q3 q3b vdd vss clk_div2
Xbuf3 q3 ck3 ck3b vdd vss clk_buf
Xdiv2 ck3 q1g5 q1g5b vdd vss clk_div2
Xbuf1g5 q1g5 ck1g5 ck1g5b vdd vss clk_buf
Xdiv3 ck1g5 q750 q750b vdd vss clk_div2

* clocks for the logic
Xout1g5 q1g5 ck_tx1g5 ck_tx1g5b vdd vss clk_buf
Xout750 q750 ck_tx750 ck_tx750b vdd vss clk_buf

* capture on the falling edge of ck1g5, hold through the next rising edge
Xcap0 txd0 ck1g5 ck1g5b c0 vdd vss ser_latch
Xcap1 txd1 ck1g5 ck1g5b c1 vdd vss ser_latch
Xcap2 txd2 ck1g5 ck1g5b c2 vdd vss ser_latch
Xcap3 txd3 ck1g5 ck1g5b c3 vdd vss ser_latch
Xcap4 txd4 ck1g5 ck1g5b c4 vdd vss ser_latch
Xcap5 txd5 ck1g5 ck1g5b c5 vdd vss ser_latch
Xcap6 txd6 ck1g5 ck1g5b c6 vdd vss ser_latch
Xcap7 txd7 ck1g5 ck1g5b c7 vdd vss ser_latch
Xhold0 c0 ck1g5b ck1g5 h0 vdd vss ser_latch
Xhold1 c1 ck1g5b ck1g5 h1 vdd vss ser_latch
Xhold2 c2 ck1g5b ck1g5 h2 vdd vss ser_latch
Xhold3 c3 ck1g5b ck1g5 h3 vdd vss ser_latch
Xhold4 c4 ck1g5b ck1g5 h4 vdd vss ser_latch
Xhold5 c5 ck1g5b ck1g5 h5 vdd vss ser_latch
Xhold6 c6 ck1g5b ck1g5 h6 vdd vss ser_latch
Xhold7 c7 ck1g5b ck1g5 h7 vdd vss ser_latch

* bits 4 to 7 leave in the low phase, so they wait half a cycle more
Xwait4 h4 ck1g5 ck1g5b w4 vdd vss ser_latch
Xwait5 h5 ck1g5 ck1g5b w5 vdd vss ser_latch
Xwait6 h6 ck1g5 ck1g5b w6 vdd vss ser_latch
Xwait7 h7 ck1g5 ck1g5b w7 vdd vss ser_latch

* 8:4, high phase first
Xmux_e0 h0 w4 ck1g5 ck1g5b e0 vdd vss ser_mux2
Xmux_e1 h2 w6 ck1g5 ck1g5b e1 vdd vss ser_mux2
Xmux_o0 h1 w5 ck1g5 ck1g5b o0 vdd vss ser_mux2
Xmux_o1 h3 w7 ck1g5 ck1g5b o1 vdd vss ser_mux2

* 4:2
Xl3_e0 e0 ck3b ck3 ea vdd vss ser_latch
Xl3_e1 e1 ck3b ck3 ex vdd vss ser_latch
Xl3_e2 ex ck3 ck3b eb vdd vss ser_latch
Xmux_e ea eb ck3 ck3b even vdd vss ser_mux2
Xl3_o0 o0 ck3b ck3 oa vdd vss ser_latch
Xl3_o1 o1 ck3b ck3 ox vdd vss ser_latch
Xl3_o2 ox ck3 ck3b ob vdd vss ser_latch
Xmux_o oa ob ck3 ck3b odd vdd vss ser_mux2

* 2:1 at half rate, even bits while ck6 is high
Xl6_e even ck6b ck6 fa vdd vss ser_latch
Xl6_o0 odd ck6b ck6 fx vdd vss ser_latch
Xl6_o1 fx ck6 ck6b fb vdd vss ser_latch
Xmux_f fa fb ck6 ck6b dq vdd vss ser_mux2

* wire between leaves
Cw_ck_tx6 ck_tx6 vss {1f*wire_scale*cap_scale}
Cw_ck6e ck6e vss {1f*wire_scale*cap_scale}
Cw_ck6eb ck6eb vss {1f*wire_scale*cap_scale}
Cw_ck6 ck6 vss {1f*wire_scale*cap_scale}
Cw_ck6b ck6b vss {1f*wire_scale*cap_scale}
Cw_q3 q3 vss {1f*wire_scale*cap_scale}
Cw_q3b q3b vss {1f*wire_scale*cap_scale}
Cw_ck3 ck3 vss {1f*wire_scale*cap_scale}
Cw_ck3b ck3b vss {1f*wire_scale*cap_scale}
Cw_q1g5 q1g5 vss {1f*wire_scale*cap_scale}
Cw_q1g5b q1g5b vss {1f*wire_scale*cap_scale}
Cw_ck1g5 ck1g5 vss {1f*wire_scale*cap_scale}
Cw_ck1g5b ck1g5b vss {1f*wire_scale*cap_scale}
Cw_q750 q750 vss {1f*wire_scale*cap_scale}
Cw_q750b q750b vss {1f*wire_scale*cap_scale}
Cw_ck_tx1g5b ck_tx1g5b vss {1f*wire_scale*cap_scale}
Cw_ck_tx750b ck_tx750b vss {1f*wire_scale*cap_scale}
Cw_c0 c0 vss {1f*wire_scale*cap_scale}
Cw_c1 c1 vss {1f*wire_scale*cap_scale}
Cw_c2 c2 vss {1f*wire_scale*cap_scale}
Cw_c3 c3 vss {1f*wire_scale*cap_scale}
Cw_c4 c4 vss {1f*wire_scale*cap_scale}
Cw_c5 c5 vss {1f*wire_scale*cap_scale}
Cw_c6 c6 vss {1f*wire_scale*cap_scale}
Cw_c7 c7 vss {1f*wire_scale*cap_scale}
Cw_h0 h0 vss {1f*wire_scale*cap_scale}
Cw_h1 h1 vss {1f*wire_scale*cap_scale}
Cw_h2 h2 vss {1f*wire_scale*cap_scale}
Cw_h3 h3 vss {1f*wire_scale*cap_scale}
Cw_h4 h4 vss {1f*wire_scale*cap_scale}
Cw_h5 h5 vss {1f*wire_scale*cap_scale}
Cw_h6 h6 vss {1f*wire_scale*cap_scale}
Cw_h7 h7 vss {1f*wire_scale*cap_scale}
Cw_w4 w4 vss {1f*wire_scale*cap_scale}
Cw_w5 w5 vss {1f*wire_scale*cap_scale}
Cw_w6 w6 vss {1f*wire_scale*cap_scale}
Cw_w7 w7 vss {1f*wire_scale*cap_scale}
Cw_e0 e0 vss {1f*wire_scale*cap_scale}
Cw_e1 e1 vss {1f*wire_scale*cap_scale}
Cw_o0 o0 vss {1f*wire_scale*cap_scale}
Cw_o1 o1 vss {1f*wire_scale*cap_scale}
Cw_ea ea vss {1f*wire_scale*cap_scale}
Cw_ex ex vss {1f*wire_scale*cap_scale}
Cw_eb eb vss {1f*wire_scale*cap_scale}
Cw_even even vss {1f*wire_scale*cap_scale}
Cw_oa oa vss {1f*wire_scale*cap_scale}
Cw_ox ox vss {1f*wire_scale*cap_scale}
Cw_ob ob vss {1f*wire_scale*cap_scale}
Cw_odd odd vss {1f*wire_scale*cap_scale}
Cw_fa fa vss {1f*wire_scale*cap_scale}
Cw_fx fx vss {1f*wire_scale*cap_scale}
Cw_fb fb vss {1f*wire_scale*cap_scale}
.ends serialiser
