* Coupled three-line interposer channel, 2 mm, 24 pi segments

* This is a bench model of the interposer and has no process corner, so its
* R, L, C and G are never multiplied by res_scale or cap_scale.

.subckt channel3 a1 a2 a3 b1 b2 b3
X1 a1 a2 a3 p1_1 p2_1 p3_1 channel3_seg
X2 p1_1 p2_1 p3_1 p1_2 p2_2 p3_2 channel3_seg
X3 p1_2 p2_2 p3_2 p1_3 p2_3 p3_3 channel3_seg
X4 p1_3 p2_3 p3_3 p1_4 p2_4 p3_4 channel3_seg
X5 p1_4 p2_4 p3_4 p1_5 p2_5 p3_5 channel3_seg
X6 p1_5 p2_5 p3_5 p1_6 p2_6 p3_6 channel3_seg
X7 p1_6 p2_6 p3_6 p1_7 p2_7 p3_7 channel3_seg
X8 p1_7 p2_7 p3_7 p1_8 p2_8 p3_8 channel3_seg
X9 p1_8 p2_8 p3_8 p1_9 p2_9 p3_9 channel3_seg
X10 p1_9 p2_9 p3_9 p1_10 p2_10 p3_10 channel3_seg
X11 p1_10 p2_10 p3_10 p1_11 p2_11 p3_11 channel3_seg
X12 p1_11 p2_11 p3_11 p1_12 p2_12 p3_12 channel3_seg
X13 p1_12 p2_12 p3_12 p1_13 p2_13 p3_13 channel3_seg
X14 p1_13 p2_13 p3_13 p1_14 p2_14 p3_14 channel3_seg
X15 p1_14 p2_14 p3_14 p1_15 p2_15 p3_15 channel3_seg
X16 p1_15 p2_15 p3_15 p1_16 p2_16 p3_16 channel3_seg
X17 p1_16 p2_16 p3_16 p1_17 p2_17 p3_17 channel3_seg
X18 p1_17 p2_17 p3_17 p1_18 p2_18 p3_18 channel3_seg
X19 p1_18 p2_18 p3_18 p1_19 p2_19 p3_19 channel3_seg
X20 p1_19 p2_19 p3_19 p1_20 p2_20 p3_20 channel3_seg
X21 p1_20 p2_20 p3_20 p1_21 p2_21 p3_21 channel3_seg
X22 p1_21 p2_21 p3_21 p1_22 p2_22 p3_22 channel3_seg
X23 p1_22 p2_22 p3_22 p1_23 p2_23 p3_23 channel3_seg
X24 p1_23 p2_23 p3_23 b1 b2 b3 channel3_seg
.ends

* One segment of the three lines. Values are for the whole 2 mm line and are
* divided by the segment count here.
.subckt channel3_seg a1 a2 a3 b1 b2 b3
+ params: segments=24 rdc=20 rskin=10.2 fskin=3e9 lext=0.45n ctot=0.30p
+ cmutual=8f kmutual=0.28 cdiel=8f

* series branch
Xz1 a1 m1 channel3_skin rdc={rdc/segments} rskin={rskin/segments} fskin={fskin}
Xz2 a2 m2 channel3_skin rdc={rdc/segments} rskin={rskin/segments} fskin={fskin}
Xz3 a3 m3 channel3_skin rdc={rdc/segments} rskin={rskin/segments} fskin={fskin}
L1 m1 b1 {lext/segments}
L2 m2 b2 {lext/segments}
L3 m3 b3 {lext/segments}
K12 L1 L2 {kmutual}
K23 L2 L3 {kmutual}

* shunt, half at each end
Xya1 a1 channel3_shunt cg={(ctot-cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xya2 a2 channel3_shunt cg={(ctot-2*cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xya3 a3 channel3_shunt cg={(ctot-cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xyb1 b1 channel3_shunt cg={(ctot-cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xyb2 b2 channel3_shunt cg={(ctot-2*cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Xyb3 b3 channel3_shunt cg={(ctot-cmutual-cdiel)/(2*segments)} cdiel={cdiel/(4*segments)}
Cma12 a1 a2 {cmutual/(2*segments)}
Cma23 a2 a3 {cmutual/(2*segments)}
Cmb12 b1 b2 {cmutual/(2*segments)}
Cmb23 b2 b3 {cmutual/(2*segments)}
.ends

* Skin effect as R parallel L cells in series with the DC resistance. Corner
* frequencies step by 4 and resistances by 2, so the resistance above fskin
* grows close to the square root of frequency.
.subckt channel3_skin a b params: rdc=1 rskin=0.1 fskin=1.5e9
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

* Capacitance to ground with two Debye branches (series G and C) for the
* dielectric loss, relaxing at 5 GHz and 50 GHz
.subckt channel3_shunt n params: cg=5f cdiel=0.1f
C0 n 0 {cg}
C1 n d1 {cdiel}
R1 d1 0 {1/(6.28319*5e9*cdiel)}
C2 n d2 {cdiel}
R2 d2 0 {1/(6.28319*50e9*cdiel)}
.ends
