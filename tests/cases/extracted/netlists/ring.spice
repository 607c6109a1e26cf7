* two-node ring cell with its wiring, as an extraction gives it
.subckt ring vdd vss p n
X0 p n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
C0 p vss 1.5f
C1 p n 0.3f
.ends
