v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=dq}
C {ipin.sym} -600 -50 0 0 {name=p2 lab=slew0}
C {ipin.sym} -600 0 0 0 {name=p3 lab=slew1}
C {opin.sym} -600 50 0 0 {name=p4 lab=db}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {pfet.sym} -400 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -70 0 0 {name=l8 lab=n1}
C {lab_pin.sym} -420 -100 0 0 {name=l9 lab=dq}
C {lab_pin.sym} -380 -100 0 0 {name=l10 lab=vdd}
T {11 fins on dq} -360 -110 0 0 0.2 0.2 {}
C {nfet.sym} -400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} -380 -30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -380 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l13 lab=dq}
C {lab_pin.sym} -380 0 0 0 {name=l14 lab=vss}
T {weak on purpose: the slow fall of n1 makes the replica rise 4 ps after it falls, like the pad} -360 -10 0 0 0.2 0.2 {}
C {pfet.sym} -200 -100 0 0 {name=N3 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} -180 -130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -180 -70 0 0 {name=l16 lab=n2}
C {lab_pin.sym} -220 -100 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -180 -100 0 0 {name=l18 lab=vdd}
T {28 fins: the last 1 ps of that skew} -160 -110 0 0 0.2 0.2 {}
C {nfet.sym} -200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} -180 -30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} -180 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l21 lab=n1}
C {lab_pin.sym} -180 0 0 0 {name=l22 lab=vss}
T {taper x4} -160 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=N5 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l24 lab=db}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 20 -100 0 0 {name=l26 lab=vdd}
T {base drive, fanout near 10 into 402 leg fins: slowest edge at code 0} 40 -110 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=db}
C {lab_pin.sym} 20 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l30 lab=vss}
T {base drive} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 200 -200 0 0 {name=N7 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 220 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l32 lab=p0}
C {lab_pin.sym} 180 -200 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 220 -200 0 0 {name=l34 lab=vdd}
T {segment 0: stacked, acts as half the base} 240 -210 0 0 0.2 0.2 {}
C {pfet.sym} 200 -100 0 0 {name=N8 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 220 -130 0 0 {name=l35 lab=p0}
C {lab_pin.sym} 220 -70 0 0 {name=l36 lab=db}
C {lab_pin.sym} 180 -100 0 0 {name=l37 lab=s0b}
C {lab_pin.sym} 220 -100 0 0 {name=l38 lab=vdd}
T {segment 0 enable} 240 -110 0 0 0.2 0.2 {}
C {nfet.sym} 200 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 220 -30 0 0 {name=l39 lab=db}
C {lab_pin.sym} 220 30 0 0 {name=l40 lab=q0}
C {lab_pin.sym} 180 0 0 0 {name=l41 lab=slew0}
C {lab_pin.sym} 220 0 0 0 {name=l42 lab=vss}
T {segment 0 enable} 240 -10 0 0 0.2 0.2 {}
C {nfet.sym} 200 100 0 0 {name=N10 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 220 70 0 0 {name=l43 lab=q0}
C {lab_pin.sym} 220 130 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 220 100 0 0 {name=l46 lab=vss}
T {segment 0: stacked, acts as half the base} 240 90 0 0 0.2 0.2 {}
C {pfet.sym} 400 -200 0 0 {name=N11 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 420 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 380 -200 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 420 -200 0 0 {name=l50 lab=vdd}
T {segment 1: twice segment 0} 440 -210 0 0 0.2 0.2 {}
C {pfet.sym} 400 -100 0 0 {name=N12 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 420 -130 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 420 -70 0 0 {name=l52 lab=db}
C {lab_pin.sym} 380 -100 0 0 {name=l53 lab=s1b}
C {lab_pin.sym} 420 -100 0 0 {name=l54 lab=vdd}
T {segment 1 enable} 440 -110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 420 -30 0 0 {name=l55 lab=db}
C {lab_pin.sym} 420 30 0 0 {name=l56 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l57 lab=slew1}
C {lab_pin.sym} 420 0 0 0 {name=l58 lab=vss}
T {segment 1 enable} 440 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=N14 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 420 70 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 420 130 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 420 100 0 0 {name=l62 lab=vss}
T {segment 1: twice segment 0} 440 90 0 0 0.2 0.2 {}
C {pfet.sym} 600 -100 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l64 lab=s0b}
C {lab_pin.sym} 580 -100 0 0 {name=l65 lab=slew0}
C {lab_pin.sym} 620 -100 0 0 {name=l66 lab=vdd}
T {static code inverter} 640 -110 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l67 lab=s0b}
C {lab_pin.sym} 620 30 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l69 lab=slew0}
C {lab_pin.sym} 620 0 0 0 {name=l70 lab=vss}
T {static code inverter} 640 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 -100 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -130 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l72 lab=s1b}
C {lab_pin.sym} 780 -100 0 0 {name=l73 lab=slew1}
C {lab_pin.sym} 820 -100 0 0 {name=l74 lab=vdd}
T {static code inverter} 840 -110 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l75 lab=s1b}
C {lab_pin.sym} 820 30 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l77 lab=slew1}
C {lab_pin.sym} 820 0 0 0 {name=l78 lab=vss}
T {static code inverter} 840 -10 0 0 0.2 0.2 {}
C {wire.sym} 1000 -250 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 1000 -250 0 0 {name=l79 lab=n1}
C {wire.sym} 1000 -200 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 1000 -200 0 0 {name=l80 lab=n2}
C {wire.sym} 1000 -150 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 1000 -150 0 0 {name=l81 lab=p0}
C {wire.sym} 1000 -100 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} 1000 -100 0 0 {name=l82 lab=q0}
C {wire.sym} 1000 -50 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} 1000 -50 0 0 {name=l83 lab=p1}
C {wire.sym} 1000 0 0 0 {name=CW6 c=0.15f}
C {lab_pin.sym} 1000 0 0 0 {name=l84 lab=q1}
C {wire.sym} 1000 50 0 0 {name=CW7 c=0.15f}
C {lab_pin.sym} 1000 50 0 0 {name=l85 lab=s0b}
C {wire.sym} 1000 100 0 0 {name=CW8 c=0.15f}
C {lab_pin.sym} 1000 100 0 0 {name=l86 lab=s1b}
