v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 7 120 -40 140 -40 {}
L 4 120 20 140 20 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ibias dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=bias[3:0] dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vcm dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 125 -95 0 0 0.2 0.2 {}
T {ibias} -115 -50 0 0 0.2 0.2 {}
T {bias[3:0]} 115 -50 0 1 0.2 0.2 {}
T {vcm} 115 10 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 75 0 0 0.2 0.2 {}
