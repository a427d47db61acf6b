v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 -100 120 {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 -100 120 100 120 {}
T {@symname} -40 -135 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {inp} -95 -108 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=inout}
L 7 -120 -60 -100 -60 {}
T {inn} -95 -68 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=inout}
L 7 100 -100 120 -100 {}
T {outp} 95 -108 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=inout}
L 7 100 -60 120 -60 {}
T {outn} 95 -68 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outn dir=inout}
L 7 -120 20 -100 20 {}
T {vcm} -95 12 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcm dir=inout}
L 7 100 20 120 20 {}
T {cmo} 95 12 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=cmo dir=inout}
L 7 100 60 120 60 {}
T {cmc} 95 52 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=cmc dir=inout}
L 7 -120 60 -100 60 {}
T {ibias} -95 52 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=inout}
L 7 0 -140 0 -120 {}
T {vdd} 5 -118 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 7 0 120 0 140 {}
T {vss} 5 100 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
