* amp, extracted by Magic
.global vsub
.subckt amp vdd vss in out bias
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0.58 ps=4.58 w=2 l=0.15
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=0.15
X3 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=0.15
X4 out bias tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=0.15
X5 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2 l=0.15
X6 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=2.01 l=0.15
X7 tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.5
X8 vss bias tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=5.16 as=0.29 ps=2.58 w=1 l=0.5
X9 out vdd sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X10 out vdd sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X11 vdd out sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X12 out vdd sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01 m=2
X13 bias vss vss sky130_fd_pr__res_high_po_0p35 l=75
X14 bias vss vss sky130_fd_pr__res_high_po_0p35 l=75
X15 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.580 pd=4.58 as=1.16 ps=9.16 w=2.0 l=150e-3
X16 vdd out out vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=8 as=0.5 ps=4 nrd=0.1 nrs=0.2 w=3
+ l=0.35
X17 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=1 ps=8 nrd=0.2 nrs=0.1 w=3 l=0.35
X18 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=1 ps=8 nrd=0.1 nrs=0.2 w=3 l=0.35
Cw0 out vss 1.5e-15
Cw1 vss out 2.5e-15
Cw2 in out 3e-16
Rtie0 bias in 1m
Rfloat0 vsub 0 1e15
.ends amp
