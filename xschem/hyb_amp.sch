v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -50 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 0 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 50 0 0 {name=p4 lab=outp}
C {opin.sym} -400 100 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p7 lab=vss}
C {rscaled.sym} -100 -200 0 0 {name=R1 r=750}
C {lab_pin.sym} -100 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -100 -170 0 0 {name=l9 lab=outn}
T {R_L: I*R_L near 0.1 V keeps the pair saturated at the top input} -60 -210 0 0 0.2 0.2 {}
C {rscaled.sym} 200 -200 0 0 {name=R2 r=750}
C {lab_pin.sym} 200 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l11 lab=outp}
T {matches R1} 240 -210 0 0 0.2 0.2 {}
C {nfet.sym} -120 -50 0 0 {name=N1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} -100 -80 0 0 {name=l12 lab=outn}
C {lab_pin.sym} -100 -20 0 0 {name=l13 lab=sp}
C {lab_pin.sym} -140 -50 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -100 -50 0 0 {name=l15 lab=vss}
T {32 fins slvt: offset sigma 3.9 mV, within 4.5 mV} -80 -60 0 0 0.2 0.2 {}
C {nfet.sym} 180 -50 0 0 {name=N2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 200 -80 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 200 -20 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 160 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 200 -50 0 0 {name=l19 lab=vss}
T {matches N1} 220 -60 0 0 0.2 0.2 {}
C {rscaled.sym} 50 100 0 0 {name=R3 r=60}
C {lab_pin.sym} 50 70 0 0 {name=l20 lab=sp}
C {lab_pin.sym} 50 130 0 0 {name=l21 lab=sn}
T {light degeneration: gain is headroom-limited} 90 90 0 0 0.2 0.2 {}
C {cscaled.sym} 50 200 0 0 {name=C1 c=100f}
C {lab_pin.sym} 50 170 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 50 230 0 0 {name=l23 lab=sn}
T {peaking zero near 26 GHz, lifts the edge a little} 90 190 0 0 0.2 0.2 {}
C {nfet.sym} -120 250 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -100 220 0 0 {name=l24 lab=sp}
C {lab_pin.sym} -100 280 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -140 250 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} -100 250 0 0 {name=l27 lab=vss}
T {32 fins: 8x the bias diode, wide for a low V_DS at 0.33 V input} -80 240 0 0 0.2 0.2 {}
C {nfet.sym} 180 250 0 0 {name=N4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 200 220 0 0 {name=l28 lab=sn}
C {lab_pin.sym} 200 280 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 200 250 0 0 {name=l31 lab=vss}
T {matches N3} 220 240 0 0 0.2 0.2 {}
C {wire.sym} 300 100 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 300 100 0 0 {name=l32 lab=sp}
C {wire.sym} 300 150 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 300 150 0 0 {name=l33 lab=sn}
