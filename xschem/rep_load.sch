v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=rep}
C {iopin.sym} -400 0 0 0 {name=p2 lab=mid}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p4 lab=vss}
C {cscaled.sym} -200 50 0 0 {name=C1 c=15f}
C {lab_pin.sym} -200 20 0 0 {name=l5 lab=rep}
C {lab_pin.sym} -200 80 0 0 {name=l6 lab=vss}
T {pad capacitance over 8, less the divider and wiring} -160 40 0 0 0.2 0.2 {}
C {rscaled.sym} 0 -100 0 0 {name=R1 r=400}
C {lab_pin.sym} 0 -130 0 0 {name=l7 lab=rep}
C {lab_pin.sym} 0 -70 0 0 {name=l8 lab=x}
T {with mid_ref: the line impedance, scaled} 40 -110 0 0 0.2 0.2 {}
C {rscaled.sym} 0 50 0 0 {name=R2 r=860}
C {lab_pin.sym} 0 20 0 0 {name=l9 lab=x}
C {lab_pin.sym} 0 80 0 0 {name=l10 lab=mid}
T {adds up to the line and far-end resistance, scaled} 40 40 0 0 0.2 0.2 {}
C {cscaled.sym} 200 50 0 0 {name=C2 c=30f}
C {lab_pin.sym} 200 20 0 0 {name=l11 lab=x}
C {lab_pin.sym} 200 80 0 0 {name=l12 lab=mid}
T {bypasses R2 until the round trip is over} 240 40 0 0 0.2 0.2 {}
C {wire.sym} 300 -100 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 300 -100 0 0 {name=l13 lab=x}
