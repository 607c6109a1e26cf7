* amp, extracted by Magic
.subckt amp vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 out vss 1.5e-15
