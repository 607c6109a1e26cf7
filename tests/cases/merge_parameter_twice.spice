* amp, extracted by Magic
.subckt amp vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 w=4
.ends amp
