v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {opin.sym} 2400 -150 0 0 {name=p2 lab=y}
C {ipin.sym} -300 -150 0 0 {name=p3 lab=ea}
C {ipin.sym} -300 -100 0 0 {name=p4 lab=e1}
C {ipin.sym} -300 -50 0 0 {name=p5 lab=e2}
C {ipin.sym} -300 0 0 0 {name=p6 lab=e3}
C {ipin.sym} -300 50 0 0 {name=p7 lab=e4}
C {iopin.sym} -300 350 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -20 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
C {nfet.sym} 0 300 0 0 {name=N3 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=ea}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=ea}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
C {nfet.sym} 150 300 0 0 {name=N4 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 170 270 0 0 {name=l13 lab=e1}
C {lab_pin.sym} 130 300 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 170 330 0 0 {name=l15 lab=e1}
C {lab_pin.sym} 170 300 0 0 {name=l16 lab=vss}
C {wire.sym} 300 200 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 300 200 0 0 {name=l17 lab=s1}
T {4 fins each: two units are the most a stage carries, so edges settle within 83 ps at ss_105c with wires doubled} 40 -10 0 0 0.2 0.2 {}
T {13 fins each: one unit load, channel inverts only while its enable is low. slvt inverts early in both edges, so a fin adds more delay for the same slow tail than lvt} 40 350 0 0 0.2 0.2 {}
C {pfet.sym} 600 -50 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -80 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -50 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 620 -20 0 0 {name=l20 lab=s2}
C {lab_pin.sym} 620 -50 0 0 {name=l21 lab=vdd}
C {nfet.sym} 600 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 20 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 580 50 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 620 80 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 620 50 0 0 {name=l25 lab=vss}
C {nfet.sym} 600 300 0 0 {name=N7 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 620 270 0 0 {name=l26 lab=ea}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 620 330 0 0 {name=l28 lab=ea}
C {lab_pin.sym} 620 300 0 0 {name=l29 lab=vss}
C {nfet.sym} 750 300 0 0 {name=N8 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 770 270 0 0 {name=l30 lab=e2}
C {lab_pin.sym} 730 300 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 770 330 0 0 {name=l32 lab=e2}
C {lab_pin.sym} 770 300 0 0 {name=l33 lab=vss}
C {wire.sym} 900 200 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 900 200 0 0 {name=l34 lab=s2}
C {pfet.sym} 1200 -50 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -80 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 -50 0 0 {name=l36 lab=s2}
C {lab_pin.sym} 1220 -20 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 1220 -50 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1200 50 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 20 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 1180 50 0 0 {name=l40 lab=s2}
C {lab_pin.sym} 1220 80 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l42 lab=vss}
C {nfet.sym} 1200 300 0 0 {name=N11 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=ea}
C {lab_pin.sym} 1180 300 0 0 {name=l44 lab=s3}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=ea}
C {lab_pin.sym} 1220 300 0 0 {name=l46 lab=vss}
C {nfet.sym} 1350 300 0 0 {name=N12 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1370 270 0 0 {name=l47 lab=e3}
C {lab_pin.sym} 1330 300 0 0 {name=l48 lab=s3}
C {lab_pin.sym} 1370 330 0 0 {name=l49 lab=e3}
C {lab_pin.sym} 1370 300 0 0 {name=l50 lab=vss}
C {wire.sym} 1500 200 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 1500 200 0 0 {name=l51 lab=s3}
C {pfet.sym} 1800 -50 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 -80 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1780 -50 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 1820 -20 0 0 {name=l54 lab=y}
C {lab_pin.sym} 1820 -50 0 0 {name=l55 lab=vdd}
C {nfet.sym} 1800 50 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 20 0 0 {name=l56 lab=y}
C {lab_pin.sym} 1780 50 0 0 {name=l57 lab=s3}
C {lab_pin.sym} 1820 80 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1820 50 0 0 {name=l59 lab=vss}
C {nfet.sym} 1800 300 0 0 {name=N15 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1820 270 0 0 {name=l60 lab=ea}
C {lab_pin.sym} 1780 300 0 0 {name=l61 lab=y}
C {lab_pin.sym} 1820 330 0 0 {name=l62 lab=ea}
C {lab_pin.sym} 1820 300 0 0 {name=l63 lab=vss}
C {nfet.sym} 1950 300 0 0 {name=N16 model=nmos_slvt l=20n nfin=13}
C {lab_pin.sym} 1970 270 0 0 {name=l64 lab=e4}
C {lab_pin.sym} 1930 300 0 0 {name=l65 lab=y}
C {lab_pin.sym} 1970 330 0 0 {name=l66 lab=e4}
C {lab_pin.sym} 1970 300 0 0 {name=l67 lab=vss}
C {wire.sym} 2100 200 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} 2100 200 0 0 {name=l68 lab=y}
C {wire.sym} 300 250 0 0 {name=CW5 c=0.5f}
C {lab_pin.sym} 300 250 0 0 {name=l69 lab=s1}
C {wire.sym} 1500 250 0 0 {name=CW6 c=0.5f}
C {lab_pin.sym} 1500 250 0 0 {name=l70 lab=s3}
T {0.5 fF dummies on the first and third stage: together they match the 1 fF cell boundary, and split this way the rise and fall mismatch of the stages next to the boundary cancels within the cell} 320 260 0 0 0.2 0.2 {}
T {Generated by dsk_cells.py} -300 -400 0 0 0.2 0.2 {}
