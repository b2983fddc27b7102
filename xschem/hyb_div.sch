v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=sig}
C {opin.sym} -300 0 0 0 {name=p2 lab=node}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {rscaled.sym} 0 -100 0 0 {name=R1 r=2k}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l6 lab=node}
T {2k to vdd: node at (V + VDD)/2, matched with R2} 40 -110 0 0 0.2 0.2 {}
C {rscaled.sym} 0 50 0 0 {name=R2 r=2k}
C {lab_pin.sym} 0 20 0 0 {name=l7 lab=node}
C {lab_pin.sym} 0 80 0 0 {name=l8 lab=sig}
T {2k from the signal: 4k load on the pad} 40 40 0 0 0.2 0.2 {}
