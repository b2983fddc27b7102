v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=sb}
C {ipin.sym} -700 -160 0 0 {name=p2 lab=rb}
C {opin.sym} 700 -200 0 0 {name=p3 lab=q}
C {opin.sym} 700 -160 0 0 {name=p4 lab=qb}
C {iopin.sym} -700 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p6 lab=vss}
T {Skewed input inverters, a ratioed latch (m, mb) that the inverters pull low directly, and output inverters. sb low sets q, rb low clears it, both high hold. The inverters load the slicer outputs the same way whatever q holds, which keeps the last decision out of the next one.} -500 -300 0 0 0.2 0.2 {}
C {pfet.sym} -500 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -480 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 0 0 0 {name=l2 lab=sb}
C {lab_pin.sym} -480 30 0 0 {name=l3 lab=s}
C {lab_pin.sym} -480 0 0 0 {name=l4 lab=vdd}
T {3 fins against 1: s starts to rise early on a falling sb, so a late set pulse is caught} -460 20 0 0 0.2 0.2 {}
C {nfet.sym} -500 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 70 0 0 {name=l5 lab=s}
C {lab_pin.sym} -520 100 0 0 {name=l6 lab=sb}
C {lab_pin.sym} -480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 100 0 0 {name=l8 lab=vss}
T {1 fin: slicer output sees 4 fins, as before} -460 120 0 0 0.2 0.2 {}
C {pfet.sym} -500 300 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -480 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -520 300 0 0 {name=l10 lab=rb}
C {lab_pin.sym} -480 330 0 0 {name=l11 lab=r}
C {lab_pin.sym} -480 300 0 0 {name=l12 lab=vdd}
T {3 fins: mirror of N1} -460 320 0 0 0.2 0.2 {}
C {nfet.sym} -500 400 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 370 0 0 {name=l13 lab=r}
C {lab_pin.sym} -520 400 0 0 {name=l14 lab=rb}
C {lab_pin.sym} -480 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -480 400 0 0 {name=l16 lab=vss}
T {1 fin: mirror of N2} -460 420 0 0 0.2 0.2 {}
C {nfet.sym} -200 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} -180 -30 0 0 {name=l17 lab=mb}
C {lab_pin.sym} -220 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} -180 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l20 lab=vss}
T {6 fins slvt: pulls mb past the keeper before the precharge ends a late set pulse} -160 20 0 0 0.2 0.2 {}
C {nfet.sym} -200 100 0 0 {name=N6 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} -180 70 0 0 {name=l21 lab=m}
C {lab_pin.sym} -220 100 0 0 {name=l22 lab=r}
C {lab_pin.sym} -180 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=l24 lab=vss}
T {6 fins: mirror of N5} -160 120 0 0 0.2 0.2 {}
C {pfet.sym} -200 300 0 0 {name=N7 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -180 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l26 lab=mb}
C {lab_pin.sym} -180 330 0 0 {name=l27 lab=m}
C {lab_pin.sym} -180 300 0 0 {name=l28 lab=vdd}
T {2 fins: keeper, weak against 6 set fins} -160 320 0 0 0.2 0.2 {}
C {nfet.sym} -200 400 0 0 {name=N8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -180 370 0 0 {name=l29 lab=m}
C {lab_pin.sym} -220 400 0 0 {name=l30 lab=mb}
C {lab_pin.sym} -180 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 400 0 0 {name=l32 lab=vss}
T {1 fin: keeper, light load on mb} -160 420 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=N9 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=m}
C {lab_pin.sym} 220 30 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 220 0 0 0 {name=l36 lab=vdd}
T {2 fins: mirror of N7} 240 20 0 0 0.2 0.2 {}
C {nfet.sym} 200 100 0 0 {name=N10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 180 100 0 0 {name=l38 lab=m}
C {lab_pin.sym} 220 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l40 lab=vss}
T {1 fin: mirror of N8} 240 120 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=N11 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=q}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vdd}
T {3 fins: drives the demultiplexer and its wire, keeps m and mb light} 240 320 0 0 0.2 0.2 {}
C {nfet.sym} 200 400 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=q}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=vss}
T {2 fins: pull-down of q} 240 420 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=N13 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 520 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l50 lab=m}
C {lab_pin.sym} 520 30 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=vdd}
T {3 fins: mirror of N11} 540 20 0 0 0.2 0.2 {}
C {nfet.sym} 500 100 0 0 {name=N14 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 520 70 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 480 100 0 0 {name=l54 lab=m}
C {lab_pin.sym} 520 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l56 lab=vss}
T {2 fins: mirror of N12} 540 120 0 0 0.2 0.2 {}
C {wire.sym} 500 400 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 500 400 0 0 {name=l57 lab=s}
C {wire.sym} 540 400 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=r}
C {wire.sym} 580 400 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 580 400 0 0 {name=l59 lab=m}
C {wire.sym} 620 400 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=mb}
