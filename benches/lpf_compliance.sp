lpf output current of the multiplier against node A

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
* has a free end and the source carries the net output current.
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

* net current into node A across the sweep, against its value at the normal preset, over the x15
* output current, and the output resistance at node A from 0.75 V to 0.95 V
op
let iout = 15*@m.xdut.xmm1.msky130_fd_pr__nfet_01v8[id]
set iout = $&iout
dc vhold 0.4 1.3 0.01
let inet = -i(vhold)
let va = v(xdut.a)
let inom = mean(inet*(abs(va - 0.85) lt 0.005))/mean(abs(va - 0.85) lt 0.005)
let di = (inet - inom)/$iout*100
let at05 = abs(va - 0.5) lt 0.005
let at04 = abs(va - 0.4) lt 0.005
let at12 = abs(va - 1.2) lt 0.005
let window = (va gt 0.495)*(va lt 1.205)
let di_pct = mean(di*at05)/mean(at05)
let di_low_pct = mean(di*at04)/mean(at04)
let di_top_pct = mean(di*at12)/mean(at12)
let di_window_pct = vecmax(abs(di)*window)
let imbalance_pct = inom/$iout*100
let at075 = abs(va - 0.75) lt 0.005
let at095 = abs(va - 0.95) lt 0.005
let rout_a_mohm = 0.2/(mean(inet*at095)/mean(at095) - mean(inet*at075)/mean(at075))*1e-6
echo "di_pct = $&di_pct"
echo "di_low_pct = $&di_low_pct"
echo "di_top_pct = $&di_top_pct"
echo "di_window_pct = $&di_window_pct"
echo "imbalance_pct = $&imbalance_pct"
echo "rout_a_mohm = $&rout_a_mohm"
.endc

.end
