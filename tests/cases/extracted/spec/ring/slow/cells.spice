* the same cell as its schematic, with no wiring
.subckt ring vdd vss p n
X0 p n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
