v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist vss \{wire_scale*cap_scale*@c \}"
template="name=CW1 c=0.15f"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -5 13 5 13 {}
B 5 -2.5 -2.5 2.5 2.5 {name=n dir=inout}
T {@c} 7 2 0 0 0.15 0.15 {}
