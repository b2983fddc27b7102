v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p3 lab=vss}
C {rscaled.sym} -200 -100 0 0 {name=R1 r=12.5k}
C {lab_pin.sym} -200 -130 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l5 lab=vgs}
T {top of the V_GS reference} -160 -110 0 0 0.2 0.2 {}
C {rscaled.sym} -200 100 0 0 {name=R2 r=7.5k}
C {lab_pin.sym} -200 70 0 0 {name=l6 lab=vgs}
C {lab_pin.sym} -200 130 0 0 {name=l7 lab=vss}
T {sets 0.26 V at 0.70 V} -160 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=pm}
C {lab_pin.sym} 20 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=vgs}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=vss}
T {replica of the input device, 1/8 of the 32-fin input} 40 90 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -130 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=pm}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 20 -100 0 0 {name=l15 lab=vdd}
T {mirror diode} 40 -110 0 0 0.2 0.2 {}
C {pfet.sym} 200 -100 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -130 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=pm}
C {lab_pin.sym} 220 -100 0 0 {name=l19 lab=vdd}
T {mirror output, 1:1} 240 -110 0 0 0.2 0.2 {}
C {nfet.sym} 200 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 220 100 0 0 {name=l23 lab=vss}
T {tail diode, 1/8 of the tail} 240 90 0 0 0.2 0.2 {}
C {wire.sym} 350 0 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 350 0 0 0 {name=l24 lab=vgs}
C {wire.sym} 350 50 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 350 50 0 0 {name=l25 lab=pm}
