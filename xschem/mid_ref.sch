v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=mid}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p3 lab=vss}
C {rscaled.sym} 0 -50 0 0 {name=R1 r=1.75k}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 -20 0 0 {name=l5 lab=mid}
T {Thevenin split: 500 ohm at 0.286 VDD, 200 uW} 40 -60 0 0 0.2 0.2 {}
C {rscaled.sym} 0 50 0 0 {name=R2 r=700}
C {lab_pin.sym} 0 20 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=vss}
T {well below VDD/2: cancels the 19 mV more that the hybrid divider lifts the 330 ohm replica node than the 29 ohm pad} 40 40 0 0 0.2 0.2 {}
