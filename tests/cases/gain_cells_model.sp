* Cells of the gain deck with known figures, from .params f0, top, slope, tilt, rexp and rmult.
* The ring runs at f0 x (1 + (top - 1) x band / 15) x exp(slope x (1 + tilt x band / 15) x (vctrl - 0.85)),
* the pump puts 20 uA x code x vctrl into vcp, and node A of the filter sees rmult and 200 pF in series
* to ground and rexp to vcp.

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
ebuf X VGND A VGND 1
.ends

.subckt bias vdd vss en ib_lpf ib_v2i
vlpf ib_lpf vss 0.7
vv2i ib_v2i vss 0.6
.ends

* itail and iref carry vctrl; the tuning node sits inside its window and ibf follows ib
.subckt v2i vdd vss vctrl ib preset itail iref
etail itail vss vctrl vss 1
eref iref vss vctrl vss 1
vtune tune_src vss 0.4
rsense sense vss 1k
rtop tune_top vss 1k
rfilter ibf ib 1
.ends

.subckt ring vdd vss itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0
bband band vss v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/v(vdd)
bfreq freq vss v = {f0}*(1 + ({top} - 1)*v(band)/15)*exp({slope}*(1 + {tilt}*v(band)/15)*(v(itail) - 0.85))
bp p3 vss v = 0.9 + 0.4*sin(2*pi*v(freq)*time)
bn n3 vss v = 0.9 - 0.4*sin(2*pi*v(freq)*time)
rp2 p2 vss 1k
rp1 p1 vss 1k
rp0 p0 vss 1k
rn2 n2 vss 1k
rn1 n1 vss 1k
rn0 n0 vss 1k
.ends

.subckt outbuf vdd vss p n clk_out clk mon
rout clk_out vss 1k
rclk clk vss 1k
rmon mon vss 1k
.ends

.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 iref vcp
bcode code vss v = (8*v(icp3) + 4*v(icp2) + 2*v(icp1) + v(icp0))/v(vdd)
bpump vss vcp i = 20e-6*v(code)*v(iref)*v(up)/v(vdd)
.ends

.subckt lpf vdd vss vcp ib preset boost plev3 plev2 plev1 plev0 vctrl
rexp a vcp {rexp}
rmult a m {rmult}
cmult m vss 200p
r3 vctrl vcp 6k
.ends
