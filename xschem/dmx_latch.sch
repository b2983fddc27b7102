v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=ck}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=ckb}
C {opin.sym} 700 -300 0 0 {name=p4 lab=q}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -120 0 0 {name=p6 lab=vss}
T {Clocked-inverter latch, transparent while ck is high. x is dynamic while ck is low, at most 333 ps in the demultiplexers.} -500 -380 0 0 0.2 0.2 {}
C {pfet.sym} -300 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vdd}
T {1 fin: data input, one unit load on d} -260 20 0 0 0.2 0.2 {}
C {pfet.sym} -300 100 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 70 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -320 100 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} -280 130 0 0 {name=l7 lab=x}
C {lab_pin.sym} -280 100 0 0 {name=l8 lab=vdd}
T {1 fin: clock gate, next to x to cut charge sharing} -260 120 0 0 0.2 0.2 {}
C {nfet.sym} -300 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} -320 200 0 0 {name=l10 lab=ck}
C {lab_pin.sym} -280 230 0 0 {name=l11 lab=a2}
C {lab_pin.sym} -280 200 0 0 {name=l12 lab=vss}
T {1 fin: clock gate} -260 220 0 0 0.2 0.2 {}
C {nfet.sym} -300 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -280 270 0 0 {name=l13 lab=a2}
C {lab_pin.sym} -320 300 0 0 {name=l14 lab=d}
C {lab_pin.sym} -280 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=l16 lab=vss}
T {1 fin: data input} -260 320 0 0 0.2 0.2 {}
C {pfet.sym} 200 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=x}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=q}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vdd}
T {2 fins: drives two latches and 1 fF of wire} 240 120 0 0 0.2 0.2 {}
C {nfet.sym} 200 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=q}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=x}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {2 fins: drives two latches and 1 fF of wire} 240 220 0 0 0.2 0.2 {}
C {wire.sym} 500 400 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 500 400 0 0 {name=l25 lab=a1}
C {wire.sym} 540 400 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 540 400 0 0 {name=l26 lab=a2}
C {wire.sym} 580 400 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 580 400 0 0 {name=l27 lab=x}
