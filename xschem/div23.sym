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
L 4 -100 60 100 60 {}
L 4 -100 -80 -100 60 {}
L 4 100 -80 100 60 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 0 -100 0 {}
L 7 -120 20 -100 20 {}
L 7 -120 40 -100 40 {}
L 7 100 -60 120 -60 {}
L 7 100 -40 120 -40 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=clk dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=modin dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=p dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=rst dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=modout dir=out}
T {vdd} -95 -64 0 0 0.2 0.2 {}
T {vss} -95 -44 0 0 0.2 0.2 {}
T {clk} -95 -24 0 0 0.2 0.2 {}
T {modin} -95 -4 0 0 0.2 0.2 {}
T {p} -95 16 0 0 0.2 0.2 {}
T {rst} -95 36 0 0 0.2 0.2 {}
T {out} 95 -64 0 1 0.2 0.2 {}
T {modout} 95 -44 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -105 0 0 0.2 0.2 {}
