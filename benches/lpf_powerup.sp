lpf with its bias from power-up, preset high at plev 8

* SUPPLY, ENABLE AND CONTROLS
* The controls come from logic on the same supply, so preset, boost and plev3 rise with it.
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ven en_src 0 pwl(0 0 1.5u 0 1.5001u {vdd})
ren en_src en 1k
vpreset preset_src 0 pwl(0 0 1u {vdd})
rpreset preset_src preset 1k
rboost preset_src boost 1k
rplev3 preset_src plev3 1k
vlow low_src 0 0
rplev2 low_src plev2 1k
rplev1 low_src plev1 1k
rplev0 low_src plev0 1k

* DEVICE UNDER TEST
xbias vdd 0 en ib ib_v2i bias
xdut vdd 0 vcp ib preset boost plev3 plev2 plev1 plev0 vctrl lpf

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xd_v2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The pump is off in calibration, and its cascoded output devices add capacitance at vcp.
cpump vcp 0 0.2p
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i vdd vctrl sv2i 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i sv2i 0 20k

.control
set num_threads=1
tran 1n 5u 0 2n uic
let last = length(time) - 1
let vpre = v(vctrl)[last]
let afinal = v(xdut.a)[last]
let vpre_mv = vpre*1e3
let ten = 1.5u
let tv = vecmax(time*(abs(v(vctrl) - vpre) gt 5m))
let ta = vecmax(time*(abs(v(xdut.a) - afinal) gt 10m))
let t_vctrl_5mv_ns = (tv - ten)*1e9
let t_a_10mv_ns = (ta - ten)*1e9
let bfinal_mv = v(xdut.b)[last]*1e3
echo "vpre_mv = $&vpre_mv"
echo "t_vctrl_5mv_ns = $&t_vctrl_5mv_ns"
echo "t_a_10mv_ns = $&t_a_10mv_ns"
.endc

.end
