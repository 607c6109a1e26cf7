* Cells of the multiplier deck with known impedances. Node A of the filter sees r1 in series with c1 and r2
* in parallel to ground and rexp to vcp; node B sees rbdc, and rb in series with cb, to ground; vctrl
* hangs on 6 kOhm and 1.1 pF.

.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1meg
.ends

.subckt bias vdd vss en ib_lpf ib_v2i
vlpf ib_lpf vss 0.7
vv2i ib_v2i vss 0.6
.ends

.subckt lpf vdd vss vcp ib preset boost plev3 plev2 plev1 plev0 vctrl
rexp a vcp {rexp}
r1 a m {r1}
c1 m vss {c1}
r2 m vss {r2}
rbdc b vss 1meg
rb b n {rb}
cb n vss {cb}
r3 vctrl vcp 6k
c3 vctrl vss 1.1p
.ends
