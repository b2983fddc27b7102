v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=pa}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {4 fins: stacked pull-up, x settles early in a 83 ps phase} 40 -265 0 0 0.15 0.15 {}
C {pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {4 fins: clock next to x, so data is ready first} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {3 fins: clock next to x, so data is ready first} 40 35 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=na}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=a}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {3 fins: stacked pull-down} 40 185 0 0 0.15 0.15 {}
C {pfet.sym} 300 -300 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 280 -300 0 0 {name=l19 lab=b}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
T {same size as the a branch} 340 -265 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -180 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 320 -120 0 0 {name=l22 lab=x}
C {lab_pin.sym} 280 -150 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 320 -150 0 0 {name=l24 lab=vdd}
T {same size as the a branch} 340 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vss}
T {same size as the a branch} 340 35 0 0 0.15 0.15 {}
C {nfet.sym} 300 150 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 120 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 320 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=b}
C {lab_pin.sym} 320 150 0 0 {name=l32 lab=vss}
T {same size as the a branch} 340 185 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N9 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l34 lab=y}
C {lab_pin.sym} 580 -150 0 0 {name=l35 lab=x}
C {lab_pin.sym} 620 -150 0 0 {name=l36 lab=vdd}
T {6 fins: the 2:1 stage drives 8 pre-drivers, replica and 3 fF} 640 -115 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
T {4 fins: edges matched to the pull-up} 640 35 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l41 lab=pa}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l42 lab=na}
C {wire.sym} -600 80 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} -600 80 0 0 {name=l43 lab=pb}
C {wire.sym} -600 120 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} -600 120 0 0 {name=l44 lab=nb}
C {wire.sym} -600 160 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} -600 160 0 0 {name=l45 lab=x}
