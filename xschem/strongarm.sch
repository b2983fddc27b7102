v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=rxp}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=rxn}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=ck}
C {ipin.sym} -800 -180 0 0 {name=p4 lab=trim0}
C {ipin.sym} -800 -140 0 0 {name=p5 lab=trim1}
C {ipin.sym} -800 -100 0 0 {name=p6 lab=trim2}
C {ipin.sym} -800 -60 0 0 {name=p7 lab=trim3}
C {ipin.sym} -800 -20 0 0 {name=p8 lab=trim4}
C {ipin.sym} -800 20 0 0 {name=p9 lab=trim5}
C {opin.sym} 800 -300 0 0 {name=p10 lab=outp}
C {opin.sym} 800 -260 0 0 {name=p11 lab=outn}
C {iopin.sym} -800 100 0 0 {name=p12 lab=vdd}
C {iopin.sym} -800 140 0 0 {name=p13 lab=vss}
C {nfet.sym} 0 500 0 0 {name=N1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 470 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 530 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l4 lab=vss}
T {12 fins: tail wider than one input side, fast start of integration} 40 520 0 0 0.2 0.2 {}
C {nfet.sym} -200 400 0 0 {name=N2 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} -180 370 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -220 400 0 0 {name=l6 lab=rxp}
C {lab_pin.sym} -180 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -180 400 0 0 {name=l8 lab=vss}
T {10 fins: offset sigma 9.8 mV across the pair, slvt for overdrive at 0.56 V} -160 420 0 0 0.2 0.2 {}
C {nfet.sym} 200 400 0 0 {name=N3 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=xn}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=rxn}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vss}
T {10 fins: matches N2} 240 420 0 0 0.2 0.2 {}
C {nfet.sym} -200 250 0 0 {name=N4 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -180 220 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -220 250 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -180 280 0 0 {name=l15 lab=xp}
C {lab_pin.sym} -180 250 0 0 {name=l16 lab=vss}
T {4 fins slvt: regenerates near mid-rail at ss_105c} -160 270 0 0 0.2 0.2 {}
C {nfet.sym} 200 250 0 0 {name=N5 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 220 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 180 250 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 280 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 220 250 0 0 {name=l20 lab=vss}
T {4 fins: matches N4} 240 270 0 0 0.2 0.2 {}
C {pfet.sym} -200 100 0 0 {name=N6 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} -180 70 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -220 100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -180 130 0 0 {name=l23 lab=outn}
C {lab_pin.sym} -180 100 0 0 {name=l24 lab=vdd}
T {4 fins slvt: restores the high output, fast at mid-rail} -160 120 0 0 0.2 0.2 {}
C {pfet.sym} 200 100 0 0 {name=N7 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 130 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 220 100 0 0 {name=l28 lab=vdd}
T {4 fins: matches N6} 240 120 0 0 0.2 0.2 {}
C {pfet.sym} -450 100 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -430 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -470 100 0 0 {name=l30 lab=ck}
C {lab_pin.sym} -430 130 0 0 {name=l31 lab=outn}
C {lab_pin.sym} -430 100 0 0 {name=l32 lab=vdd}
T {4 fins: resets outn within the low half at ss_105c, no memory of the last bit} -410 120 0 0 0.2 0.2 {}
C {pfet.sym} 450 100 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 470 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 430 100 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 470 130 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 470 100 0 0 {name=l36 lab=vdd}
T {4 fins: matches N8} 490 120 0 0 0.2 0.2 {}
C {pfet.sym} -450 300 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -430 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -470 300 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -430 330 0 0 {name=l39 lab=xp}
C {lab_pin.sym} -430 300 0 0 {name=l40 lab=vdd}
T {4 fins: precharges xp within the low half} -410 320 0 0 0.2 0.2 {}
C {pfet.sym} 450 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 470 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 430 300 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 470 330 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 470 300 0 0 {name=l44 lab=vdd}
T {4 fins: matches N10} 490 320 0 0 0.2 0.2 {}
C {nfet.sym} -400 700 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -380 670 0 0 {name=l45 lab=trim0}
C {lab_pin.sym} -420 700 0 0 {name=l46 lab=xn}
C {lab_pin.sym} -380 730 0 0 {name=l47 lab=trim0}
C {lab_pin.sym} -380 700 0 0 {name=l48 lab=vss}
T {2 fins: trim weight 1, gate cap on xn high while trim0 is low} -360 720 0 0 0.2 0.2 {}
C {nfet.sym} -400 850 0 0 {name=N13 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -380 820 0 0 {name=l49 lab=trim1}
C {lab_pin.sym} -420 850 0 0 {name=l50 lab=xn}
C {lab_pin.sym} -380 880 0 0 {name=l51 lab=trim1}
C {lab_pin.sym} -380 850 0 0 {name=l52 lab=vss}
T {4 fins: trim weight 2} -360 870 0 0 0.2 0.2 {}
C {nfet.sym} -400 1000 0 0 {name=N14 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -380 970 0 0 {name=l53 lab=trim2}
C {lab_pin.sym} -420 1000 0 0 {name=l54 lab=xn}
C {lab_pin.sym} -380 1030 0 0 {name=l55 lab=trim2}
C {lab_pin.sym} -380 1000 0 0 {name=l56 lab=vss}
T {8 fins: trim weight 4} -360 1020 0 0 0.2 0.2 {}
C {nfet.sym} -400 1150 0 0 {name=N15 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} -380 1120 0 0 {name=l57 lab=trim3}
C {lab_pin.sym} -420 1150 0 0 {name=l58 lab=xn}
C {lab_pin.sym} -380 1180 0 0 {name=l59 lab=trim3}
C {lab_pin.sym} -380 1150 0 0 {name=l60 lab=vss}
T {16 fins: trim weight 8} -360 1170 0 0 0.2 0.2 {}
C {nfet.sym} -400 1300 0 0 {name=N16 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} -380 1270 0 0 {name=l61 lab=trim4}
C {lab_pin.sym} -420 1300 0 0 {name=l62 lab=xn}
C {lab_pin.sym} -380 1330 0 0 {name=l63 lab=trim4}
C {lab_pin.sym} -380 1300 0 0 {name=l64 lab=vss}
T {32 fins: trim weight 16} -360 1320 0 0 0.2 0.2 {}
C {nfet.sym} -400 1450 0 0 {name=N17 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -380 1420 0 0 {name=l65 lab=vss}
C {lab_pin.sym} -420 1450 0 0 {name=l66 lab=xn}
C {lab_pin.sym} -380 1480 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -380 1450 0 0 {name=l68 lab=vss}
T {2 fins, always on: balances code 0 (62+2 against 64)} -360 1470 0 0 0.2 0.2 {}
C {nfet.sym} 300 700 0 0 {name=N18 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 320 670 0 0 {name=l69 lab=trim5}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 320 730 0 0 {name=l71 lab=trim5}
C {lab_pin.sym} 320 700 0 0 {name=l72 lab=vss}
T {64 fins: sign weight -32 on the other node} 340 720 0 0 0.2 0.2 {}
C {wire.sym} 600 400 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 600 400 0 0 {name=l73 lab=xp}
C {wire.sym} 650 400 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 650 400 0 0 {name=l74 lab=xn}
C {wire.sym} 700 400 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 700 400 0 0 {name=l75 lab=tail}
C {cscaled.sym} -650 -150 0 0 {name=C1 c=10f}
C {lab_pin.sym} -650 -180 0 0 {name=l80 lab=trim0}
C {lab_pin.sym} -650 -120 0 0 {name=l81 lab=vss}
C {cscaled.sym} -650 -110 0 0 {name=C2 c=10f}
C {lab_pin.sym} -650 -140 0 0 {name=l82 lab=trim1}
C {lab_pin.sym} -650 -80 0 0 {name=l83 lab=vss}
C {cscaled.sym} -650 -70 0 0 {name=C3 c=10f}
C {lab_pin.sym} -650 -100 0 0 {name=l84 lab=trim2}
C {lab_pin.sym} -650 -40 0 0 {name=l85 lab=vss}
C {cscaled.sym} -650 -30 0 0 {name=C4 c=20f}
C {lab_pin.sym} -650 -60 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} -650 0 0 0 {name=l87 lab=vss}
C {cscaled.sym} -650 10 0 0 {name=C5 c=40f}
C {lab_pin.sym} -650 -20 0 0 {name=l88 lab=trim4}
C {lab_pin.sym} -650 40 0 0 {name=l89 lab=vss}
C {cscaled.sym} -650 50 0 0 {name=C6 c=80f}
C {lab_pin.sym} -650 20 0 0 {name=l90 lab=trim5}
C {lab_pin.sym} -650 80 0 0 {name=l91 lab=vss}
T {trim decoupling: the varactor charge returns here, not through the register driving the trim line} -640 -230 0 0 0.2 0.2 {}
