v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 40 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=e2}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {2 fins: as the input of the second ck6 buffer} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=e2}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {2 fins: as the pull-up} 40 35 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 280 -150 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {2 fins: delay stage} 340 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {2 fins: delay stage} 340 35 0 0 0.15 0.15 {}
C {pfet.sym} 600 -300 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l18 lab=n3p}
C {lab_pin.sym} 580 -300 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=vdd}
T {4-fin stack: as the 2:1 stage's clocked branch} 640 -265 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=n3p}
C {lab_pin.sym} 620 -120 0 0 {name=l22 lab=n3}
C {lab_pin.sym} 580 -150 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=n3n}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {3-fin stack: as the 2:1 stage's clocked branch} 640 35 0 0 0.15 0.15 {}
C {nfet.sym} 600 150 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=n3n}
C {lab_pin.sym} 620 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
C {pfet.sym} 900 -300 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l34 lab=n4p}
C {lab_pin.sym} 880 -300 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 920 -300 0 0 {name=l36 lab=vdd}
T {4-fin stack: as the pre-driver's first stage} 940 -265 0 0 0.15 0.15 {}
C {pfet.sym} 900 -150 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -180 0 0 {name=l37 lab=n4p}
C {lab_pin.sym} 920 -120 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 880 -150 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 920 -150 0 0 {name=l40 lab=vdd}
C {nfet.sym} 900 0 0 0 {name=N11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=n4n}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
T {3-fin stack: as the pre-driver's first stage} 940 35 0 0 0.15 0.15 {}
C {nfet.sym} 900 150 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 120 0 0 {name=l45 lab=n4n}
C {lab_pin.sym} 920 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 920 150 0 0 {name=l48 lab=vss}
C {pfet.sym} 1200 -300 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l50 lab=n5p}
C {lab_pin.sym} 1180 -300 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=vdd}
T {4-fin stack: puts the pad edge on the data edge at tt} 1240 -265 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -150 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -180 0 0 {name=l53 lab=n5p}
C {lab_pin.sym} 1220 -120 0 0 {name=l54 lab=n5}
C {lab_pin.sym} 1180 -150 0 0 {name=l55 lab=n4}
C {lab_pin.sym} 1220 -150 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=n5}
C {lab_pin.sym} 1220 30 0 0 {name=l58 lab=n5n}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=n4}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
T {3-fin stack: as the other stacks} 1240 35 0 0 0.15 0.15 {}
C {nfet.sym} 1200 150 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 120 0 0 {name=l61 lab=n5n}
C {lab_pin.sym} 1220 180 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1180 150 0 0 {name=l63 lab=n4}
C {lab_pin.sym} 1220 150 0 0 {name=l64 lab=vss}
C {pfet.sym} 1500 -150 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 -180 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1520 -120 0 0 {name=l66 lab=n6}
C {lab_pin.sym} 1480 -150 0 0 {name=l67 lab=n5}
C {lab_pin.sym} 1520 -150 0 0 {name=l68 lab=vdd}
T {8 fins: taper of about 3 from the stack} 1540 -115 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N18 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 -30 0 0 {name=l69 lab=n6}
C {lab_pin.sym} 1520 30 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l71 lab=n5}
C {lab_pin.sym} 1520 0 0 0 {name=l72 lab=vss}
T {6 fins: keeps the duty cycle within 0.6 points at every corner} 1540 35 0 0 0.15 0.15 {}
C {pfet.sym} 1800 -150 0 0 {name=N19 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1820 -180 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 -120 0 0 {name=l74 lab=n7}
C {lab_pin.sym} 1780 -150 0 0 {name=l75 lab=n6}
C {lab_pin.sym} 1820 -150 0 0 {name=l76 lab=vdd}
T {24 fins: taper of 3} 1840 -115 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1820 -30 0 0 {name=l77 lab=n7}
C {lab_pin.sym} 1820 30 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l79 lab=n6}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=vss}
T {18 fins: edges matched to the pull-up} 1840 35 0 0 0.15 0.15 {}
C {pfet.sym} 2100 -150 0 0 {name=N21 model=pmos_lvt l=20n nfin=60}
C {lab_pin.sym} 2120 -180 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2120 -120 0 0 {name=l82 lab=n8}
C {lab_pin.sym} 2080 -150 0 0 {name=l83 lab=n7}
C {lab_pin.sym} 2120 -150 0 0 {name=l84 lab=vdd}
T {60 fins: taper of 2.5} 2140 -115 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=N22 model=nmos_lvt l=20n nfin=45}
C {lab_pin.sym} 2120 -30 0 0 {name=l85 lab=n8}
C {lab_pin.sym} 2120 30 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l87 lab=n7}
C {lab_pin.sym} 2120 0 0 0 {name=l88 lab=vss}
T {45 fins: edges matched to the pull-up} 2140 35 0 0 0.15 0.15 {}
C {pfet.sym} 2400 -150 0 0 {name=N23 model=pmos_lvt l=20n nfin=180}
C {lab_pin.sym} 2420 -180 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 -120 0 0 {name=l90 lab=g}
C {lab_pin.sym} 2380 -150 0 0 {name=l91 lab=n8}
C {lab_pin.sym} 2420 -150 0 0 {name=l92 lab=vdd}
T {180 fins: 1260 fins of output gate, taper of 4} 2440 -115 0 0 0.15 0.15 {}
C {nfet.sym} 2400 0 0 0 {name=N24 model=nmos_lvt l=20n nfin=135}
C {lab_pin.sym} 2420 -30 0 0 {name=l93 lab=g}
C {lab_pin.sym} 2420 30 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l95 lab=n8}
C {lab_pin.sym} 2420 0 0 0 {name=l96 lab=vss}
T {135 fins: edges matched to the pull-up} 2440 35 0 0 0.15 0.15 {}
C {pfet.sym} 2700 -150 0 0 {name=N25 model=pmos_lvt l=20n nfin=720}
C {lab_pin.sym} 2720 -180 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2720 -120 0 0 {name=l98 lab=mp}
C {lab_pin.sym} 2680 -150 0 0 {name=l99 lab=g}
C {lab_pin.sym} 2720 -150 0 0 {name=l100 lab=vdd}
T {720 fins: 10 ohm at tt, a fifth of the 50 ohm, so the resistor sets most of it} 2740 -115 0 0 0.15 0.15 {}
C {nfet.sym} 2700 150 0 0 {name=N26 model=nmos_lvt l=20n nfin=540}
C {lab_pin.sym} 2720 120 0 0 {name=l101 lab=mn}
C {lab_pin.sym} 2720 180 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2680 150 0 0 {name=l103 lab=g}
C {lab_pin.sym} 2720 150 0 0 {name=l104 lab=vss}
T {540 fins: 10 ohm at tt, as the pull-up} 2740 185 0 0 0.15 0.15 {}
C {rscaled.sym} 3000 -150 0 0 {name=R1 r=40}
C {lab_pin.sym} 3000 -180 0 0 {name=l105 lab=mp}
C {lab_pin.sym} 3000 -120 0 0 {name=l106 lab=pad}
T {40 ohm: 50 ohm with the device, so the forwarded line is source-terminated} 3040 -115 0 0 0.15 0.15 {}
C {rscaled.sym} 3000 150 0 0 {name=R2 r=40}
C {lab_pin.sym} 3000 120 0 0 {name=l107 lab=pad}
C {lab_pin.sym} 3000 180 0 0 {name=l108 lab=mn}
T {40 ohm: a resistor in each half, as in the data legs} 3040 185 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l109 lab=n1}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l110 lab=n2}
C {wire.sym} -600 80 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} -600 80 0 0 {name=l111 lab=n3p}
C {wire.sym} -600 120 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} -600 120 0 0 {name=l112 lab=n3n}
C {wire.sym} -600 160 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} -600 160 0 0 {name=l113 lab=n3}
C {wire.sym} -600 200 0 0 {name=CW6 c=0.15f}
C {lab_pin.sym} -600 200 0 0 {name=l114 lab=n4p}
C {wire.sym} -600 240 0 0 {name=CW7 c=0.15f}
C {lab_pin.sym} -600 240 0 0 {name=l115 lab=n4n}
C {wire.sym} -600 280 0 0 {name=CW8 c=0.15f}
C {lab_pin.sym} -600 280 0 0 {name=l116 lab=n4}
C {wire.sym} -600 320 0 0 {name=CW9 c=0.15f}
C {lab_pin.sym} -600 320 0 0 {name=l117 lab=n5p}
C {wire.sym} -600 360 0 0 {name=CW10 c=0.15f}
C {lab_pin.sym} -600 360 0 0 {name=l118 lab=n5n}
C {wire.sym} -600 400 0 0 {name=CW11 c=0.15f}
C {lab_pin.sym} -600 400 0 0 {name=l119 lab=n5}
C {wire.sym} -600 440 0 0 {name=CW12 c=0.15f}
C {lab_pin.sym} -600 440 0 0 {name=l120 lab=n6}
C {wire.sym} -600 480 0 0 {name=CW13 c=0.15f}
C {lab_pin.sym} -600 480 0 0 {name=l121 lab=n7}
C {wire.sym} -600 520 0 0 {name=CW14 c=0.15f}
C {lab_pin.sym} -600 520 0 0 {name=l122 lab=n8}
C {wire.sym} -600 560 0 0 {name=CW15 c=0.15f}
C {lab_pin.sym} -600 560 0 0 {name=l123 lab=g}
C {wire.sym} -600 600 0 0 {name=CW16 c=0.15f}
C {lab_pin.sym} -600 600 0 0 {name=l124 lab=mp}
C {wire.sym} -600 640 0 0 {name=CW17 c=0.15f}
C {lab_pin.sym} -600 640 0 0 {name=l125 lab=mn}
T {Twelve inversions from ck to pad, as many as from ck_tx6 through the serialiser's two ck6 buffers, its 2:1 stage and a driver leg, so the clock leaves on the data edges.} -400 -500 0 0 0.2 0.2 {}
C {pfet.sym} 0 -750 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -780 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 20 -720 0 0 {name=l127 lab=e1}
C {lab_pin.sym} -20 -750 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 20 -750 0 0 {name=l129 lab=vdd}
T {2 fins: as the first ck6 buffer's input, a light load on the port} 40 -715 0 0 0.15 0.15 {}
C {nfet.sym} 0 -600 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -630 0 0 {name=l130 lab=e1}
C {lab_pin.sym} 20 -570 0 0 {name=l131 lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l132 lab=ck}
C {lab_pin.sym} 20 -600 0 0 {name=l133 lab=vss}
T {2 fins: as the pull-up} 40 -565 0 0 0.15 0.15 {}
C {pfet.sym} 300 -750 0 0 {name=N29 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -780 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 320 -720 0 0 {name=l135 lab=e2}
C {lab_pin.sym} 280 -750 0 0 {name=l136 lab=e1}
C {lab_pin.sym} 320 -750 0 0 {name=l137 lab=vdd}
T {4 fins: the first ck6 buffer's 6 would raise the duty cycle by 1.5 to 3 points on this light load} 340 -715 0 0 0.15 0.15 {}
C {nfet.sym} 300 -600 0 0 {name=N30 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -630 0 0 {name=l138 lab=e2}
C {lab_pin.sym} 320 -570 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 280 -600 0 0 {name=l140 lab=e1}
C {lab_pin.sym} 320 -600 0 0 {name=l141 lab=vss}
T {4 fins: as the first ck6 buffer's output stage} 340 -565 0 0 0.15 0.15 {}
C {wire.sym} -600 680 0 0 {name=CW18 c=0.15f}
C {lab_pin.sym} -600 680 0 0 {name=l142 lab=e1}
C {wire.sym} -600 720 0 0 {name=CW19 c=0.15f}
C {lab_pin.sym} -600 720 0 0 {name=l143 lab=e2}
