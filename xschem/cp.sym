v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 7 -120 -100 -100 -100 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 0 -100 0 {}
L 7 -120 20 -100 20 {}
L 7 -120 40 -100 40 {}
L 7 -120 60 -100 60 {}
L 7 -120 80 -100 80 {}
L 7 -120 100 -100 100 {}
L 7 100 -100 120 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vdd dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=up dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=upb dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=dn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=dnb dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=icp3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=icp2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=icp1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=icp0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=iref dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=vcp dir=inout}
T {vdd} -95 -106 0 0 0.2 0.2 {}
T {vss} -95 -86 0 0 0.2 0.2 {}
T {up} -95 -66 0 0 0.2 0.2 {}
T {upb} -95 -46 0 0 0.2 0.2 {}
T {dn} -95 -26 0 0 0.2 0.2 {}
T {dnb} -95 -6 0 0 0.2 0.2 {}
T {icp3} -95 14 0 0 0.2 0.2 {}
T {icp2} -95 34 0 0 0.2 0.2 {}
T {icp1} -95 54 0 0 0.2 0.2 {}
T {icp0} -95 74 0 0 0.2 0.2 {}
T {iref} -95 94 0 0 0.2 0.2 {}
T {vcp} 95 -106 0 1 0.2 0.2 {}
T {@symname} -100 -150 0 0 0.3 0.3 {}
T {@name} -100 125 0 0 0.2 0.2 {}
