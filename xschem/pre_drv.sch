v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=idle}
C {ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {opin.sym} -400 120 0 0 {name=p4 lab=g}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=idleb}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=idle}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {1 fin: static control} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=idleb}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=idle}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {1 fin: static control} 40 35 0 0 0.15 0.15 {}
C {pfet.sym} 300 -300 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=d}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdd}
T {4 fins: series pull-up pair, data edge} 340 -265 0 0 0.15 0.15 {}
C {pfet.sym} 600 -300 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 580 -300 0 0 {name=l15 lab=idleb}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vdd}
T {4 fins: parallel with the data device} 640 -265 0 0 0.15 0.15 {}
C {pfet.sym} 300 -150 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=pm}
C {lab_pin.sym} 320 -120 0 0 {name=l18 lab=s}
C {lab_pin.sym} 280 -150 0 0 {name=l19 lab=idle}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=vdd}
T {4 fins: series pull-up pair} 340 -115 0 0 0.15 0.15 {}
C {pfet.sym} 600 -150 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=pm}
C {lab_pin.sym} 620 -120 0 0 {name=l22 lab=s}
C {lab_pin.sym} 580 -150 0 0 {name=l23 lab=up}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdd}
T {4 fins: series pull-up pair} 640 -115 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=s}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=d}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vss}
T {3 fins: series pull-down pair, data edge} 340 35 0 0 0.15 0.15 {}
C {nfet.sym} 300 150 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 120 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 320 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=idleb}
C {lab_pin.sym} 320 150 0 0 {name=l32 lab=vss}
T {3 fins: series pull-down pair} 340 185 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=s}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=nu}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=idle}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
T {3 fins: series pull-down pair} 640 35 0 0 0.15 0.15 {}
C {nfet.sym} 600 150 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 120 0 0 {name=l37 lab=nu}
C {lab_pin.sym} 620 180 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l39 lab=up}
C {lab_pin.sym} 620 150 0 0 {name=l40 lab=vss}
T {3 fins: series pull-down pair} 640 185 0 0 0.15 0.15 {}
C {pfet.sym} 900 -150 0 0 {name=N11 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 -120 0 0 {name=l42 lab=t}
C {lab_pin.sym} 880 -150 0 0 {name=l43 lab=s}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=vdd}
T {12 fins: taper of about 3 from the gate} 940 -115 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N12 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=t}
C {lab_pin.sym} 920 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l47 lab=s}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vss}
T {9 fins: taper of about 3 from the gate} 940 35 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -150 0 0 {name=N13 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1220 -180 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -120 0 0 {name=l50 lab=g}
C {lab_pin.sym} 1180 -150 0 0 {name=l51 lab=t}
C {lab_pin.sym} 1220 -150 0 0 {name=l52 lab=vdd}
T {48 fins: 376 fins of leg gate, taper of 4.5} 1240 -115 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=36}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=g}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=t}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
T {36 fins: edges matched to the pull-up} 1240 35 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l57 lab=idleb}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l58 lab=pm}
C {wire.sym} -600 80 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} -600 80 0 0 {name=l59 lab=s}
C {wire.sym} -600 120 0 0 {name=CW4 c=0.15f}
C {lab_pin.sym} -600 120 0 0 {name=l60 lab=nd}
C {wire.sym} -600 160 0 0 {name=CW5 c=0.15f}
C {lab_pin.sym} -600 160 0 0 {name=l61 lab=nu}
C {wire.sym} -600 200 0 0 {name=CW6 c=0.15f}
C {lab_pin.sym} -600 200 0 0 {name=l62 lab=t}
T {g is the inverse of the leg's pad level: data when idle is low, up when idle is high.} -400 -400 0 0 0.2 0.2 {}
