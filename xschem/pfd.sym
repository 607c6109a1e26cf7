v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -30 -100 -30 {}
L 7 -120 0 -100 0 {}
L 7 -120 30 -100 30 {}
L 7 -120 60 -100 60 {}
L 7 100 -60 120 -60 {}
L 7 100 -30 120 -30 {}
L 7 100 0 120 0 {}
L 7 100 30 120 30 {}
L 7 100 60 120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=fb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=up dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=upb dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=dn dir=out}
B 5 117.5 27.5 122.5 32.5 {name=dnb dir=out}
B 5 117.5 57.5 122.5 62.5 {name=late dir=out}
T {vdd} -95 -64 0 0 0.2 0.2 {}
T {vss} -95 -34 0 0 0.2 0.2 {}
T {ref} -95 -4 0 0 0.2 0.2 {}
T {fb} -95 26 0 0 0.2 0.2 {}
T {en} -95 56 0 0 0.2 0.2 {}
T {up} 95 -64 0 1 0.2 0.2 {}
T {upb} 95 -34 0 1 0.2 0.2 {}
T {dn} 95 -4 0 1 0.2 0.2 {}
T {dnb} 95 26 0 1 0.2 0.2 {}
T {late} 95 56 0 1 0.2 0.2 {}
T {@symname} -100 -110 0 0 0.3 0.3 {}
T {@name} -100 85 0 0 0.2 0.2 {}
