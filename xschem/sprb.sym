v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=a dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=b dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim_coarse[2:0] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim_fine[4:0] dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -120 -80 -100 -80 {}
T {a} -95 -86 0 0 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {b} 95 -86 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {trim_coarse[2:0]} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {trim_fine[4:0]} -95 34 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {vdd} 4 -136 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
T {vss} 4 120 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 100 0 0 0.2 0.2 {}
