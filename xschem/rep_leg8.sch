v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=db}
C {ipin.sym} -600 -50 0 0 {name=p2 lab=code}
C {ipin.sym} -600 0 0 0 {name=p3 lab=en}
C {opin.sym} -600 50 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {pfet.sym} -400 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -270 0 0 {name=l8 lab=selb}
C {lab_pin.sym} -420 -300 0 0 {name=l9 lab=code}
C {lab_pin.sym} -380 -300 0 0 {name=l10 lab=vdd}
T {code gate, static} -360 -310 0 0 0.2 0.2 {}
C {pfet.sym} -400 -200 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -380 -170 0 0 {name=l12 lab=selb}
C {lab_pin.sym} -420 -200 0 0 {name=l13 lab=en}
C {lab_pin.sym} -380 -200 0 0 {name=l14 lab=vdd}
T {code gate, static} -360 -210 0 0 0.2 0.2 {}
C {nfet.sym} -400 -100 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -130 0 0 {name=l15 lab=selb}
C {lab_pin.sym} -380 -70 0 0 {name=l16 lab=xs}
C {lab_pin.sym} -420 -100 0 0 {name=l17 lab=code}
C {lab_pin.sym} -380 -100 0 0 {name=l18 lab=vss}
T {code gate, static} -360 -110 0 0 0.2 0.2 {}
C {nfet.sym} -400 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 -30 0 0 {name=l19 lab=xs}
C {lab_pin.sym} -380 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l21 lab=en}
C {lab_pin.sym} -380 0 0 0 {name=l22 lab=vss}
T {code gate, static} -360 -10 0 0 0.2 0.2 {}
C {pfet.sym} -400 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -380 130 0 0 {name=l24 lab=sel}
C {lab_pin.sym} -420 100 0 0 {name=l25 lab=selb}
C {lab_pin.sym} -380 100 0 0 {name=l26 lab=vdd}
T {sel inverter, static} -360 90 0 0 0.2 0.2 {}
C {nfet.sym} -400 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 170 0 0 {name=l27 lab=sel}
C {lab_pin.sym} -380 230 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l29 lab=selb}
C {lab_pin.sym} -380 200 0 0 {name=l30 lab=vss}
T {sel inverter, static} -360 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=N7 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l32 lab=ya}
C {lab_pin.sym} -20 -400 0 0 {name=l33 lab=selb}
C {lab_pin.sym} 20 -400 0 0 {name=l34 lab=vdd}
T {enable at the rail, where selb sees no data swing} 40 -410 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=N8 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -330 0 0 {name=l35 lab=ya}
C {lab_pin.sym} 20 -270 0 0 {name=l36 lab=a}
C {lab_pin.sym} -20 -300 0 0 {name=l37 lab=db}
C {lab_pin.sym} 20 -300 0 0 {name=l38 lab=vdd}
T {2+2 fins in series: 7.4k, same as the hold} 40 -310 0 0 0.2 0.2 {}
C {pfet.sym} 200 -300 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 -330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l40 lab=a}
C {lab_pin.sym} 180 -300 0 0 {name=l41 lab=sel}
C {lab_pin.sym} 220 -300 0 0 {name=l42 lab=vdd}
T {hold high, 7.4k so the source stays 400 ohm} 240 -310 0 0 0.2 0.2 {}
C {nfet.sym} 0 -100 0 0 {name=N10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -130 0 0 {name=l43 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l44 lab=xa}
C {lab_pin.sym} -20 -100 0 0 {name=l45 lab=db}
C {lab_pin.sym} 20 -100 0 0 {name=l46 lab=vss}
T {1+1 fins in series: 7.8k like the pull-up, so the fall is as slow as the pad's} 40 -110 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N11 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l47 lab=xa}
C {lab_pin.sym} 20 30 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l49 lab=sel}
C {lab_pin.sym} 20 0 0 0 {name=l50 lab=vss}
T {cuts the data path when not selected} 40 -10 0 0 0.2 0.2 {}
C {rscaled.sym} 200 -100 0 0 {name=R1 r=5750}
C {lab_pin.sym} 200 -130 0 0 {name=l51 lab=a}
C {lab_pin.sym} 200 -70 0 0 {name=l52 lab=out}
T {half leg: 53.6k with its devices, 67 units give 400 ohm} 240 -110 0 0 0.2 0.2 {}
C {pfet.sym} 400 -400 0 0 {name=N12 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 -430 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 380 -400 0 0 {name=l55 lab=selb}
C {lab_pin.sym} 420 -400 0 0 {name=l56 lab=vdd}
T {same as the first half} 440 -410 0 0 0.2 0.2 {}
C {pfet.sym} 400 -300 0 0 {name=N13 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 -330 0 0 {name=l57 lab=yb}
C {lab_pin.sym} 420 -270 0 0 {name=l58 lab=b}
C {lab_pin.sym} 380 -300 0 0 {name=l59 lab=db}
C {lab_pin.sym} 420 -300 0 0 {name=l60 lab=vdd}
T {same as the first half} 440 -310 0 0 0.2 0.2 {}
C {nfet.sym} 400 -100 0 0 {name=N14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -130 0 0 {name=l61 lab=b}
C {lab_pin.sym} 420 -70 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 380 -100 0 0 {name=l63 lab=db}
C {lab_pin.sym} 420 -100 0 0 {name=l64 lab=vss}
T {same as the first half} 440 -110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N15 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -30 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 420 30 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l67 lab=sel}
C {lab_pin.sym} 420 0 0 0 {name=l68 lab=vss}
T {cuts the data path when not selected} 440 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 -100 0 0 {name=N16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 -130 0 0 {name=l69 lab=b}
C {lab_pin.sym} 620 -70 0 0 {name=l70 lab=hx}
C {lab_pin.sym} 580 -100 0 0 {name=l71 lab=selb}
C {lab_pin.sym} 620 -100 0 0 {name=l72 lab=vss}
T {hold low with N17: 5.9k, a held unit sits at the centre of a following one} 640 -110 0 0 0.2 0.2 {}
C {rscaled.sym} 800 -100 0 0 {name=R2 r=5750}
C {lab_pin.sym} 800 -130 0 0 {name=l73 lab=b}
C {lab_pin.sym} 800 -70 0 0 {name=l74 lab=out}
T {matches R1} 840 -110 0 0 0.2 0.2 {}
C {wire.sym} 1000 -350 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 1000 -350 0 0 {name=l75 lab=selb}
C {wire.sym} 1000 -300 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 1000 -300 0 0 {name=l76 lab=sel}
C {wire.sym} 1000 -250 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 1000 -250 0 0 {name=l77 lab=xs}
C {wire.sym} 1000 -200 0 0 {name=CW4 c=1.2f}
C {lab_pin.sym} 1000 -200 0 0 {name=l78 lab=a}
C {wire.sym} 1000 -150 0 0 {name=CW5 c=1.2f}
C {lab_pin.sym} 1000 -150 0 0 {name=l79 lab=ya}
C {wire.sym} 1000 -100 0 0 {name=CW6 c=1.2f}
C {lab_pin.sym} 1000 -100 0 0 {name=l80 lab=xa}
C {wire.sym} 1000 -50 0 0 {name=CW7 c=1.2f}
C {lab_pin.sym} 1000 -50 0 0 {name=l81 lab=b}
C {wire.sym} 1000 0 0 0 {name=CW8 c=1.2f}
C {lab_pin.sym} 1000 0 0 0 {name=l82 lab=yb}
C {wire.sym} 1000 50 0 0 {name=CW9 c=1.2f}
C {lab_pin.sym} 1000 50 0 0 {name=l83 lab=xb}
C {nfet.sym} 600 0 0 0 {name=N17 model=nmos_lvt l=20n nfin=16}
T {hold low} 640 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l84 lab=hx}
C {lab_pin.sym} 620 30 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l86 lab=selb}
C {lab_pin.sym} 620 0 0 0 {name=l87 lab=vss}
C {wire.sym} 1000 100 0 0 {name=CW10 c=1.2f}
C {lab_pin.sym} 1000 100 0 0 {name=l88 lab=hx}
T {Generated by rep_leg_weights.py from rep_leg.sch: weight 8, 8 unit legs in parallel} -400 -520 0 0 0.3 0.3 {}
