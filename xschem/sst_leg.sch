v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=g}
C {iopin.sym} -400 40 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=216}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=mp}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {216 fins: 34 ohm at tt, under 55 ohm at ss_105c} 40 -115 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=N2 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=mn}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=g}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {160 fins: 34 ohm at tt, under 50 ohm at ss_105c} 40 185 0 0 0.15 0.15 {}
C {rscaled.sym} 300 -150 0 0 {name=R1 r=366}
C {lab_pin.sym} 300 -180 0 0 {name=l9 lab=mp}
C {lab_pin.sym} 300 -120 0 0 {name=l10 lab=pad}
T {366 ohm: 400 ohm with the device, so R carries the 15 % spread} 340 -115 0 0 0.15 0.15 {}
C {rscaled.sym} 300 150 0 0 {name=R2 r=366}
C {lab_pin.sym} 300 120 0 0 {name=l11 lab=pad}
C {lab_pin.sym} 300 180 0 0 {name=l12 lab=mn}
T {366 ohm: a resistor in each half, so no crowbar reaches the pad} 340 185 0 0 0.15 0.15 {}
C {wire.sym} -600 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} -600 0 0 0 {name=l13 lab=mp}
C {wire.sym} -600 40 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} -600 40 0 0 {name=l14 lab=mn}
