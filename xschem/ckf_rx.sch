v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} 600 0 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p4 lab=vss}
C {cscaled.sym} -200 -200 0 0 {name=C1 c=10f}
C {lab_pin.sym} -200 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 -170 0 0 {name=l2 lab=bias}
T {10 fF: couples the pad, about 20 times the gate load} -180 -220 0 0 0.2 0.2 {}
C {rscaled.sym} 100 -200 0 0 {name=R1 r=20k}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=amp}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=bias}
T {20 kohm: holds bias at the trip point and settles it within 0.3 ns of the first edge, corner far below 6 GHz} 120 -220 0 0 0.2 0.2 {}
C {rscaled.sym} 100 -400 0 0 {name=R2 r=1e6}
C {lab_pin.sym} 100 -430 0 0 {name=l24 lab=bias}
C {lab_pin.sym} 100 -370 0 0 {name=l25 lab=vss}
T {1 Mohm: pulls bias 3 mV low, so with no clock the line parks at the rails} 120 -420 0 0 0.2 0.2 {}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=amp}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 20 0 0 {name=l9 lab=amp}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 20 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=vss}
T {2 fins each: gain stage at its own trip point, equal fins for 50% duty} 40 -10 0 0 0.2 0.2 {}
C {pfet.sym} 300 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -80 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -50 0 0 {name=l14 lab=amp}
C {lab_pin.sym} 320 -20 0 0 {name=l15 lab=out}
C {lab_pin.sym} 320 -50 0 0 {name=l16 lab=vdd}
C {nfet.sym} 300 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 20 0 0 {name=l17 lab=out}
C {lab_pin.sym} 280 50 0 0 {name=l18 lab=amp}
C {lab_pin.sym} 320 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l20 lab=vss}
T {4 fins each: a 2-fin stage into the 1 fF line input took 1.5 % off the duty cycle at ss_105c} 340 -10 0 0 0.2 0.2 {}
C {wire.sym} 500 -200 0 0 {name=CW1 c=0.15f}
C {lab_pin.sym} 500 -200 0 0 {name=l21 lab=bias}
C {wire.sym} 600 -200 0 0 {name=CW2 c=0.15f}
C {lab_pin.sym} 600 -200 0 0 {name=l22 lab=amp}
C {wire.sym} 700 -200 0 0 {name=CW3 c=0.15f}
C {lab_pin.sym} 700 -200 0 0 {name=l23 lab=out}
