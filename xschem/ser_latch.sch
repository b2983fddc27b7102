v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=enb}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=pi}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {2 fins: stacked pull-up, settles in a 83 ps phase} 40 -265 0 0 0.15 0.15 {}
C {pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=pi}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {2 fins: clock side of the stack, next to x} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=ni}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {2 fins: clock side of the stack, next to x} 40 35 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=ni}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=d}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {2 fins: stacked pull-down} 40 185 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l18 lab=q}
C {lab_pin.sym} 280 -150 0 0 {name=l19 lab=x}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=vdd}
T {3 fins: drives a mux or latch and 1 fF} 340 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
T {2 fins: edges matched to the pull-up} 340 35 0 0 0.15 0.15 {}
C {pfet.sym} 600 -300 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l26 lab=pk}
C {lab_pin.sym} 580 -300 0 0 {name=l27 lab=q}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=vdd}
T {1 fin: keeper only holds x} 640 -265 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -180 0 0 {name=l29 lab=pk}
C {lab_pin.sym} 620 -120 0 0 {name=l30 lab=x}
C {lab_pin.sym} 580 -150 0 0 {name=l31 lab=en}
C {lab_pin.sym} 620 -150 0 0 {name=l32 lab=vdd}
T {1 fin: keeper only holds x} 640 -115 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=nk}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
T {1 fin: keeper only holds x} 640 35 0 0 0.15 0.15 {}
C {nfet.sym} 600 150 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 120 0 0 {name=l37 lab=nk}
C {lab_pin.sym} 620 180 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l39 lab=q}
C {lab_pin.sym} 620 150 0 0 {name=l40 lab=vss}
T {1 fin: keeper only holds x} 640 185 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l41 lab=pi}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l42 lab=ni}
C {wire.sym} -600 80 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} -600 80 0 0 {name=l43 lab=x}
C {wire.sym} -600 120 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} -600 120 0 0 {name=l44 lab=pk}
C {wire.sym} -600 160 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} -600 160 0 0 {name=l45 lab=nk}
T {Static latch, transparent while en is high. The keeper is clocked, so x never fights the input stage.} -400 -400 0 0 0.2 0.2 {}
