v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {opin.sym} 1800 -100 0 0 {name=p2 lab=ck0}
C {opin.sym} 1800 100 0 0 {name=p3 lab=ck180}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -20 0 0 {name=l3 lab=a_b}
C {lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=a_b}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
T {6 fins each: a_b is the one node of the split that no other stage pairs with, so its edges must be fast} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 300 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=a_b}
C {lab_pin.sym} 280 -50 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 320 -20 0 0 {name=l11 lab=pre0}
C {lab_pin.sym} 320 -50 0 0 {name=l12 lab=vdd}
C {nfet.sym} 300 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=a_b}
C {lab_pin.sym} 280 50 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 80 0 0 {name=l15 lab=pre0}
C {lab_pin.sym} 320 50 0 0 {name=l16 lab=vss}
T {6 fins each: always-on pass gate, delay matched to N5 and N6} 340 -10 0 0 0.2 0.2 {}
C {pfet.sym} 600 -50 0 0 {name=N5 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -50 0 0 {name=l18 lab=a_b}
C {lab_pin.sym} 620 -20 0 0 {name=l19 lab=pre180}
C {lab_pin.sym} 620 -50 0 0 {name=l20 lab=vdd}
C {nfet.sym} 600 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 20 0 0 {name=l21 lab=pre180}
C {lab_pin.sym} 580 50 0 0 {name=l22 lab=a_b}
C {lab_pin.sym} 620 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 50 0 0 {name=l24 lab=vss}
T {6 fins each: inverting branch} 640 -10 0 0 0.2 0.2 {}
C {pfet.sym} 900 -50 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -80 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -50 0 0 {name=l26 lab=pre0}
C {lab_pin.sym} 920 -20 0 0 {name=l27 lab=pre180}
C {lab_pin.sym} 920 -50 0 0 {name=l28 lab=vdd}
C {nfet.sym} 900 50 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 20 0 0 {name=l29 lab=pre180}
C {lab_pin.sym} 880 50 0 0 {name=l30 lab=pre0}
C {lab_pin.sym} 920 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 50 0 0 {name=l32 lab=vss}
C {pfet.sym} 1200 -50 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -80 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -50 0 0 {name=l34 lab=pre180}
C {lab_pin.sym} 1220 -20 0 0 {name=l35 lab=pre0}
C {lab_pin.sym} 1220 -50 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1200 50 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 20 0 0 {name=l37 lab=pre0}
C {lab_pin.sym} 1180 50 0 0 {name=l38 lab=pre180}
C {lab_pin.sym} 1220 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l40 lab=vss}
T {2 fins each: cross-coupled pair pulls pre0 and pre180 into antiphase, 4 fins latch up at ss_105c} 940 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -250 0 0 {name=N11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 -280 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 -250 0 0 {name=l42 lab=pre0}
C {lab_pin.sym} 1520 -220 0 0 {name=l43 lab=ck0}
C {lab_pin.sym} 1520 -250 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1500 -150 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 -180 0 0 {name=l45 lab=ck0}
C {lab_pin.sym} 1480 -150 0 0 {name=l46 lab=pre0}
C {lab_pin.sym} 1520 -120 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -150 0 0 {name=l48 lab=vss}
T {6 fins each: full swing into 8 fF of slicer, divider and wire} 1540 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1500 150 0 0 {name=N13 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 120 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=l50 lab=pre180}
C {lab_pin.sym} 1520 180 0 0 {name=l51 lab=ck180}
C {lab_pin.sym} 1520 150 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1500 250 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=ck180}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=pre180}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l56 lab=vss}
T {6 fins each: same as the ck0 buffer} 1540 190 0 0 0.2 0.2 {}
C {wire.sym} 1700 300 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 1700 300 0 0 {name=l57 lab=a_b}
C {wire.sym} 1750 300 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 1750 300 0 0 {name=l58 lab=pre0}
C {wire.sym} 1800 300 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 1800 300 0 0 {name=l59 lab=pre180}
