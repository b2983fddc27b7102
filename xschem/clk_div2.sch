v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=m1}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=st}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {2 fins: stage 1 pull-up stack} 40 -115 0 0 0.15 0.15 {}
C {pfet.sym} 0 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {2 fins: stage 1 clock gate} 40 35 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 180 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l11 lab=st}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {1 fin: only pulls x down} 40 185 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l14 lab=y}
C {lab_pin.sym} 280 -150 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=vdd}
T {2 fins: precharge inside a 83 ps phase} 340 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {2 fins: evaluate stack} 340 35 0 0 0.15 0.15 {}
C {nfet.sym} 300 150 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 120 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 320 180 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 320 150 0 0 {name=l24 lab=vss}
T {2 fins: evaluate stack} 340 185 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l26 lab=st}
C {lab_pin.sym} 580 -150 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=vdd}
T {2 fins: state pull-up} 640 -115 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=st}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
T {2 fins: state pull-down stack} 640 35 0 0 0.15 0.15 {}
C {nfet.sym} 600 150 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 120 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 620 180 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
T {2 fins: state pull-down stack} 640 185 0 0 0.15 0.15 {}
C {pfet.sym} 900 -150 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -180 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 -120 0 0 {name=l38 lab=a}
C {lab_pin.sym} 880 -150 0 0 {name=l39 lab=st}
C {lab_pin.sym} 920 -150 0 0 {name=l40 lab=vdd}
T {1 fin: light load on the state node} 940 -115 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=a}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=st}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
T {1 fin: light load on the state node} 940 35 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -150 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -180 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -120 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1180 -150 0 0 {name=l47 lab=a}
C {lab_pin.sym} 1220 -150 0 0 {name=l48 lab=vdd}
T {3 fins: drives a clock buffer and 1 fF} 1240 -115 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1220 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vss}
T {2 fins: edges matched to the pull-up} 1240 35 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -150 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -180 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 -120 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 1480 -150 0 0 {name=l55 lab=st}
C {lab_pin.sym} 1520 -150 0 0 {name=l56 lab=vdd}
T {2 fins: one stage, so weaker than q} 1540 -115 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1520 30 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l59 lab=st}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=vss}
T {1 fin: one stage, so weaker than q} 1540 35 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l61 lab=m1}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l62 lab=x}
C {wire.sym} -600 80 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} -600 80 0 0 {name=l63 lab=y}
C {wire.sym} -600 120 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} -600 120 0 0 {name=l64 lab=n2}
C {wire.sym} -600 160 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} -600 160 0 0 {name=l65 lab=st}
C {wire.sym} -600 200 0 0 {name=CW6 c=0.15f}
C {lab_pin.sym} -600 200 0 0 {name=l66 lab=n3}
C {wire.sym} -600 240 0 0 {name=CW7 c=0.15f}
C {lab_pin.sym} -600 240 0 0 {name=l67 lab=a}
T {True single-phase divider: qb of the flop feeds its own input, so st toggles on each rising ck. st is dynamic while ck is low.} -400 -300 0 0 0.2 0.2 {}
