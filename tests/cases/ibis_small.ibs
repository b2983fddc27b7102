[IBIS Ver] 5.1
| Small known-answer case for the IBIS table reader: every table is linear.
[File Name] ibis_small.ibs
[File Rev] 1.0
[Component] small
[Manufacturer] Niaplex project
[Package]
R_pkg 0 0 0
L_pkg 0 0 0
C_pkg 0 0 0
[Pin] signal_name model_name R_pin L_pin C_pin
pad  pad  small_pad  0 0 0
vdd  vdd  POWER  NA NA NA
vss  vss  GND  NA NA NA
[Model Selector] small_pad
small_drive  drive
small_receive  receive

[Model] small_drive
Model_type I/O
Polarity Non-Inverting
Vinl = 0.3
Vinh = 0.4
C_comp 200f 220f 180f
[Temperature Range] 25 105 -20
[Voltage Range] 0.7 0.665 0.735
[Pulldown]
| 40, 50 and 30 ohm to ground
 -0.700 -1.750000e-02 -1.400000e-02 -2.333333e-02
  0.000 0.000000e+00 0.000000e+00 0.000000e+00
  0.350 8.750000e-03 7.000000e-03 1.166667e-02
  0.700 1.750000e-02 1.400000e-02 2.333333e-02
  1.400 3.500000e-02 2.800000e-02 4.666667e-02
[Pullup]
| 40, 50 and 30 ohm to vdd: current leaves the pin while it is below vdd
 -0.700 1.750000e-02 1.400000e-02 2.333333e-02
  0.000 -0.000000e+00 -0.000000e+00 -0.000000e+00
  0.350 -8.750000e-03 -7.000000e-03 -1.166667e-02
  0.700 -1.750000e-02 -1.400000e-02 -2.333333e-02
  1.400 -3.500000e-02 -2.800000e-02 -4.666667e-02
[GND Clamp]
| 10k to ground
 -0.700 -7.000000e-05 -7.000000e-05 -7.000000e-05
  0.000 0.000000e+00 0.000000e+00 0.000000e+00
  0.350 3.500000e-05 3.500000e-05 3.500000e-05
  0.700 7.000000e-05 7.000000e-05 7.000000e-05
  1.400 1.400000e-04 1.400000e-04 1.400000e-04
[POWER Clamp]
| 10k to vdd
 -0.700 7.000000e-05 7.000000e-05 7.000000e-05
  0.000 -0.000000e+00 -0.000000e+00 -0.000000e+00
  0.350 -3.500000e-05 -3.500000e-05 -3.500000e-05
  0.700 -7.000000e-05 -7.000000e-05 -7.000000e-05
  1.400 -1.400000e-04 -1.400000e-04 -1.400000e-04
[Ramp]
dV/dt_r 0.21/10p 0.18/13p 0.24/9p
dV/dt_f 0.21/12p 0.18/15p 0.24/10p
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
0       0.0     0.0     0.0
10p     0.1     0.08    0.12
20p     0.35    0.30    0.40
[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.665
V_fixture_max = 0.735
0       0.7     0.665   0.735
10p     0.5     0.5     0.5
20p     0.35    0.33    0.37

[Model] small_receive
Model_type Input
Vinl = 0.3
Vinh = 0.4
C_comp 250f 270f 230f
[Temperature Range] 25 105 -20
[Voltage Range] 0.7 0.665 0.735
[GND Clamp]
| 100 ohm to ground
 -0.700 -7.000000e-03 -7.000000e-03 -7.000000e-03
  0.000 0.000000e+00 0.000000e+00 0.000000e+00
  0.350 3.500000e-03 3.500000e-03 3.500000e-03
  0.700 7.000000e-03 7.000000e-03 7.000000e-03
  1.400 1.400000e-02 1.400000e-02 1.400000e-02
[POWER Clamp]
| 100 ohm to vdd
 -0.700 7.000000e-03 7.000000e-03 7.000000e-03
  0.000 -0.000000e+00 -0.000000e+00 -0.000000e+00
  0.350 -3.500000e-03 -3.500000e-03 -3.500000e-03
  0.700 -7.000000e-03 -7.000000e-03 -7.000000e-03
  1.400 -1.400000e-02 -1.400000e-02 -1.400000e-02

[End]
