v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 0 -100 0 {}
L 7 -120 20 -100 20 {}
L 7 100 0 120 0 {}
L 7 100 -20 120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vdd dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vss dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=ib_lpf dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ib_v2i dir=out}
T {vdd} -95 -26 0 0 0.2 0.2 {}
T {vss} -95 -6 0 0 0.2 0.2 {}
T {en} -95 14 0 0 0.2 0.2 {}
T {ib_lpf} 95 -26 0 1 0.2 0.2 {}
T {ib_v2i} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -70 0 0 0.3 0.3 {}
T {@name} -100 45 0 0 0.2 0.2 {}
