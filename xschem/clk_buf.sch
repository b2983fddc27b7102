v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 40 0 0 {name=p2 lab=y}
C {opin.sym} -400 80 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {2 fins: first stage, light input load} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {2 fins: first stage, light input load} 40 35 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l10 lab=y}
C {lab_pin.sym} 280 -150 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {6 fins: about 3 fF of latch clocks and wire in 10 ps} 340 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {4 fins: edges matched to the pull-up} 340 35 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -180 0 0 {name=l17 lab=a}
C {lab_pin.sym} 620 -120 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 580 -150 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -150 0 0 {name=l20 lab=vdd}
T {1 fin: always-on pass gate, as slow as the first inverter} 640 -115 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
T {1 fin: always-on pass gate, as slow as the first inverter} 640 35 0 0 0.15 0.15 {}
C {pfet.sym} 900 -150 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -120 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 880 -150 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdd}
T {6 fins: same load as y} 940 -115 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=yb}
C {lab_pin.sym} 920 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=vss}
T {4 fins: edges matched to the pull-up} 940 35 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l33 lab=n1}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l34 lab=n2}
