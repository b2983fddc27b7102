v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=120}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=pad}
C {nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=120}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=pad}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
C {cscaled.sym} 200 0 0 0 {name=C1 c=134f}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
T {120 fins: gate-off PMOS clamp to vdd, rvt for low leakage, 8 fF} 40 -110 0 0 0.2 0.2 {}
T {120 fins: grounded-gate NMOS clamp to vss, 8 fF} 40 90 0 0 0.2 0.2 {}
T {134 fF: bump and pad metal, tops the clamps up to 150 fF} 220 -10 0 0 0.2 0.2 {}
