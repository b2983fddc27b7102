* Uncoupled 2 mm line for the forwarded clock, the victim of the channel without neighbours

* Like the coupled channel this is a bench model with no process corner, so
* its R, L, C and G are never multiplied by res_scale or cap_scale. The
* neighbours' mutual capacitance is folded into the ground capacitance.

.subckt chan_line a b
X1 a p1 chan_line_seg
X2 p1 p2 chan_line_seg
X3 p2 p3 chan_line_seg
X4 p3 p4 chan_line_seg
X5 p4 p5 chan_line_seg
X6 p5 p6 chan_line_seg
X7 p6 p7 chan_line_seg
X8 p7 p8 chan_line_seg
X9 p8 p9 chan_line_seg
X10 p9 p10 chan_line_seg
X11 p10 p11 chan_line_seg
X12 p11 p12 chan_line_seg
X13 p12 p13 chan_line_seg
X14 p13 p14 chan_line_seg
X15 p14 p15 chan_line_seg
X16 p15 p16 chan_line_seg
X17 p16 p17 chan_line_seg
X18 p17 p18 chan_line_seg
X19 p18 p19 chan_line_seg
X20 p19 p20 chan_line_seg
X21 p20 p21 chan_line_seg
X22 p21 p22 chan_line_seg
X23 p22 p23 chan_line_seg
X24 p23 b chan_line_seg
.ends

* One segment, values for the whole line
.subckt chan_line_seg a b
+ params: segments=24 rdc=20 rskin=10.2 fskin=3e9 lext=0.45n ctot=0.30p cdiel=8f
Xz a m chan_line_skin rdc={rdc/segments} rskin={rskin/segments} fskin={fskin}
L1 m b {lext/segments}
Xya a chan_line_shunt cg={(ctot-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xyb b chan_line_shunt cg={(ctot-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
.ends

* skin effect, as in the coupled channel
.subckt chan_line_skin a b params: rdc=1 rskin=0.1 fskin=3e9
R0 a n0 {rdc}
R1 n0 n1 {rskin}
L1 n0 n1 {rskin/(6.28319*fskin)}
R2 n1 n2 {2*rskin}
L2 n1 n2 {2*rskin/(6.28319*4*fskin)}
R3 n2 n3 {4*rskin}
L3 n2 n3 {4*rskin/(6.28319*16*fskin)}
R4 n3 b {8*rskin}
L4 n3 b {8*rskin/(6.28319*64*fskin)}
.ends

* ground capacitance and Debye branches at 5 GHz and 50 GHz
.subckt chan_line_shunt n params: cg=5f cdiel=0.1f
C0 n 0 {cg}
C1 n d1 {cdiel}
R1 d1 0 {1/(6.28319*5e9*cdiel)}
C2 n d2 {cdiel}
R2 d2 0 {1/(6.28319*50e9*cdiel)}
.ends
