lpf imbalance at node A, referred to M1

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k

* DEVICE UNDER TEST
* Node A is held, with vcp and vctrl tied to it, so that no xhigh_po resistor
* has a free end and vhold carries the net current into node A.
xbias vdd 0 en ib ib_v2i bias
xdut vdd 0 vcp ib low low high low low low vctrl lpf
vhold xdut.a 0 0.85
vtie_cp vcp xdut.a 0
vtie_ctrl vctrl xdut.a 0

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xd_v2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i vdd vctrl sv2i 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i sv2i 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter

.control
set num_threads=1
op

* offset in volts at M1's gate, and the static phase error that it leaves at the lowest pump code (120 uA)
let inet = -i(vhold)
let gm1 = @m.xdut.xmm1.msky130_fd_pr__nfet_01v8[gm]
let voff_mv = inet/(15*gm1)*1e3
let ioff_na = inet*1e9
let terr_120ua_ps = inet/120e-6*40e-9*1e12
echo "voff_mv = $&voff_mv"
echo "ioff_na = $&ioff_na"
echo "terr_120ua_ps = $&terr_120ua_ps"
.endc

.end
