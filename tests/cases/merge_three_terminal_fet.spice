* amp, extracted by Magic
.subckt amp vdd vss in out
X0 out in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends amp
