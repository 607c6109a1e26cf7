v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vdd dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=itail dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=band3 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=band2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=band1 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=band0 dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=p3 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=p2 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=p1 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=p0 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=n3 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=n2 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=n1 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=n0 dir=out}
L 7 -120 -70 -100 -70 {}
T {vdd} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
T {vss} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
T {itail} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
T {band3} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
T {band2} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
T {band1} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
T {band0} -95 44 0 0 0.2 0.2 {}
L 7 100 -70 120 -70 {}
T {p3} 95 -76 0 1 0.2 0.2 {}
L 7 100 -50 120 -50 {}
T {p2} 95 -56 0 1 0.2 0.2 {}
L 7 100 -30 120 -30 {}
T {p1} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
T {p0} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
T {n3} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
T {n2} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
T {n1} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
T {n0} 95 64 0 1 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.3 0.3 {}
T {@name} -100 95 0 0 0.2 0.2 {}
