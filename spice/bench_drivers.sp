* Bench drivers for the far end and the neighbouring lanes

* The source on in is ideal, so the driver's whole impedance is this resistor.
* It follows res_scale because the far end is taken at the slice's own corner.
.subckt bench_driver in pad
R1 in pad {50*res_scale}
.ends

.subckt far_end in pad vdd vss
Xdriver in pad bench_driver
Xpad pad vdd vss pad_esd
.ends
