v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=dsk0}
C {ipin.sym} -300 50 0 0 {name=p2 lab=dsk1}
C {ipin.sym} -300 100 0 0 {name=p3 lab=dsk2}
C {ipin.sym} -300 150 0 0 {name=p4 lab=dsk3}
C {ipin.sym} -300 200 0 0 {name=p5 lab=dsk4}
C {ipin.sym} -300 250 0 0 {name=p6 lab=dsk5}
C {ipin.sym} -300 300 0 0 {name=p7 lab=dsk6}
C {opin.sym} 2400 0 0 0 {name=p8 lab=off0}
C {opin.sym} 2400 50 0 0 {name=p9 lab=off1}
C {opin.sym} 2400 100 0 0 {name=p10 lab=off2}
C {opin.sym} 2400 150 0 0 {name=p11 lab=off3}
C {opin.sym} 2400 200 0 0 {name=p12 lab=off4}
C {opin.sym} 2400 250 0 0 {name=p13 lab=off5}
C {opin.sym} 2400 300 0 0 {name=p14 lab=off6}
C {iopin.sym} -300 -200 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p16 lab=vss}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=dsk0}
C {lab_pin.sym} 20 -20 0 0 {name=l3 lab=off0}
C {lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=off0}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=dsk0}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
C {wire.sym} 100 200 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 100 200 0 0 {name=l9 lab=off0}
C {pfet.sym} 300 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -50 0 0 {name=l11 lab=dsk1}
C {lab_pin.sym} 320 -20 0 0 {name=l12 lab=off1}
C {lab_pin.sym} 320 -50 0 0 {name=l13 lab=vdd}
C {nfet.sym} 300 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 20 0 0 {name=l14 lab=off1}
C {lab_pin.sym} 280 50 0 0 {name=l15 lab=dsk1}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l17 lab=vss}
C {wire.sym} 400 200 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=off1}
C {pfet.sym} 600 -50 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -80 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -50 0 0 {name=l20 lab=dsk2}
C {lab_pin.sym} 620 -20 0 0 {name=l21 lab=off2}
C {lab_pin.sym} 620 -50 0 0 {name=l22 lab=vdd}
C {nfet.sym} 600 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 20 0 0 {name=l23 lab=off2}
C {lab_pin.sym} 580 50 0 0 {name=l24 lab=dsk2}
C {lab_pin.sym} 620 80 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 50 0 0 {name=l26 lab=vss}
C {wire.sym} 700 200 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=off2}
C {pfet.sym} 900 -50 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -80 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 880 -50 0 0 {name=l29 lab=dsk3}
C {lab_pin.sym} 920 -20 0 0 {name=l30 lab=off3}
C {lab_pin.sym} 920 -50 0 0 {name=l31 lab=vdd}
C {nfet.sym} 900 50 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 20 0 0 {name=l32 lab=off3}
C {lab_pin.sym} 880 50 0 0 {name=l33 lab=dsk3}
C {lab_pin.sym} 920 80 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 920 50 0 0 {name=l35 lab=vss}
C {wire.sym} 1000 200 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} 1000 200 0 0 {name=l36 lab=off3}
C {pfet.sym} 1200 -50 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -80 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -50 0 0 {name=l38 lab=dsk4}
C {lab_pin.sym} 1220 -20 0 0 {name=l39 lab=off4}
C {lab_pin.sym} 1220 -50 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1200 50 0 0 {name=N10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 20 0 0 {name=l41 lab=off4}
C {lab_pin.sym} 1180 50 0 0 {name=l42 lab=dsk4}
C {lab_pin.sym} 1220 80 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l44 lab=vss}
C {wire.sym} 1300 200 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} 1300 200 0 0 {name=l45 lab=off4}
C {pfet.sym} 1500 -50 0 0 {name=N11 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 -80 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1480 -50 0 0 {name=l47 lab=dsk5}
C {lab_pin.sym} 1520 -20 0 0 {name=l48 lab=off5}
C {lab_pin.sym} 1520 -50 0 0 {name=l49 lab=vdd}
C {nfet.sym} 1500 50 0 0 {name=N12 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 20 0 0 {name=l50 lab=off5}
C {lab_pin.sym} 1480 50 0 0 {name=l51 lab=dsk5}
C {lab_pin.sym} 1520 80 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 50 0 0 {name=l53 lab=vss}
C {wire.sym} 1600 200 0 0 {name=CW6 c=0.15f}
C {lab_pin.sym} 1600 200 0 0 {name=l54 lab=off5}
C {pfet.sym} 1800 -50 0 0 {name=N13 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 -80 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1780 -50 0 0 {name=l56 lab=dsk6}
C {lab_pin.sym} 1820 -20 0 0 {name=l57 lab=off6}
C {lab_pin.sym} 1820 -50 0 0 {name=l58 lab=vdd}
C {nfet.sym} 1800 50 0 0 {name=N14 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 20 0 0 {name=l59 lab=off6}
C {lab_pin.sym} 1780 50 0 0 {name=l60 lab=dsk6}
C {lab_pin.sym} 1820 80 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1820 50 0 0 {name=l62 lab=vss}
C {wire.sym} 1900 200 0 0 {name=CW7 c=0.15f}
C {lab_pin.sym} 1900 200 0 0 {name=l63 lab=off6}
T {4 fins each: dsk0 to dsk3 hold at most 8 units of 13 fins at a rail} 40 -10 0 0 0.2 0.2 {}
T {8 fins each: dsk4 holds 16 units} 1240 -10 0 0 0.2 0.2 {}
T {16 fins each: dsk5 holds 32 units} 1540 -10 0 0 0.2 0.2 {}
T {32 fins each: dsk6 holds 64 units and settles a new code within a word} 1840 -10 0 0 0.2 0.2 {}
