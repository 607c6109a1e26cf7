v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 100 100 100 {}
L 4 -100 -110 -100 100 {}
L 4 100 -110 100 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vdd dir=inout}
L 4 -120 -100 -100 -100 {}
T {vdd} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vss dir=inout}
L 4 -120 -80 -100 -80 {}
T {vss} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcp dir=inout}
L 4 -120 -60 -100 -60 {}
T {vcp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ib dir=in}
L 4 -120 -40 -100 -40 {}
T {ib} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=preset dir=in}
L 4 -120 -20 -100 -20 {}
T {preset} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=boost dir=in}
L 4 -120 0 -100 0 {}
T {boost} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=plev3 dir=in}
L 4 -120 20 -100 20 {}
T {plev3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=plev2 dir=in}
L 4 -120 40 -100 40 {}
T {plev2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=plev1 dir=in}
L 4 -120 60 -100 60 {}
T {plev1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=plev0 dir=in}
L 4 -120 80 -100 80 {}
T {plev0} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vctrl dir=out}
L 4 100 -60 120 -60 {}
T {vctrl} 95 -66 0 1 0.2 0.2 {}
T {@symname} -30 105 0 0 0.3 0.3 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
