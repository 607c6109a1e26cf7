lpf in lock conditions hit by 230 uA pump pulses, boost low and high

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k

* DEVICES UNDER TEST
* The first has boost low and the second boost high.
xbias1 vdd 0 en ib1 v2i1 bias
xdut1 vdd 0 vcp1 ib1 low low high low low low vctrl1 lpf
xbias2 vdd 0 en ib2 v2i2 bias
xdut2 vdd 0 vcp2 ib2 low high high low low low vctrl2 lpf

* START AT 0.85 V
* vcp and vctrl are held until 0.2 us, and the filter then floats.
vhold hold 0 0.85
vrelease release 0 pwl(0 1 0.2u 1 0.201u 0)
shold1 hold vcp1 release 0 hold_switch
shold2 hold vcp2 release 0 hold_switch
shold3 hold vctrl1 release 0 hold_switch
shold4 hold vctrl2 release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* PUMP PULSES
* +10 ns at 0.5 us, -10 ns at 2.5 us, +1 us at 4.5 us, -1 us at 10.5 us, 100 ps edges.
* The pump's output compliance (0.45 V to vdd - 0.45 V) is kept by fading the current at its ends.
vpulse pulse 0 pwl(0 0 0.5u 0 0.5001u 230 0.5101u 230 0.5102u 0
+ 2.5u 0 2.5001u -230 2.5101u -230 2.5102u 0
+ 4.5u 0 4.5001u 230 5.5001u 230 5.5002u 0
+ 10.5u 0 10.5001u -230 11.5001u -230 11.5002u 0)
bpump1 0 vcp1 i = 1e-6*v(pulse)*(v(pulse) > 0 ? 0.5*(1 + tanh(({vdd} - 0.45 - v(vcp1))/0.02)) : 0.5*(1 + tanh((v(vcp1) - 0.45)/0.02)))
bpump2 0 vcp2 i = 1e-6*v(pulse)*(v(pulse) > 0 ? 0.5*(1 + tanh(({vdd} - 0.45 - v(vcp2))/0.02)) : 0.5*(1 + tanh((v(vcp2) - 0.45)/0.02)))

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xdv1 v2i1 v2i1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv2 v2i2 v2i2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The pump's cascoded output devices add capacitance at vcp.
cpump1 vcp1 0 0.2p
cpump2 vcp2 0 0.2p
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i1 vdd vctrl1 s1 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i2 vdd vctrl2 s2 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i1 s1 0 20k
rv2i2 s2 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter

.control
set num_threads=1
tran 0.1n 18u 0 2n

* resting value of B just before each pulse, its largest departure from that value,
* and recovery from the pulse's end to the last time that B is more than 1 mV away
let b = v(xdut1.b)
let before = (time gt 0.5u - 20n)*(time lt 0.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 0.5u)*(time lt 2.5u)
let b_exc_pos_10n_mv = vecmax(dev)*1e3
let b_rec_pos_10n_ns = (vecmax(time*(dev gt 1m)) - 0.5101u)*1e9
let before = (time gt 2.5u - 20n)*(time lt 2.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 2.5u)*(time lt 4.5u)
let b_exc_neg_10n_mv = vecmax(dev)*1e3
let b_rec_neg_10n_ns = (vecmax(time*(dev gt 1m)) - 2.5101u)*1e9
let before = (time gt 4.5u - 20n)*(time lt 4.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 4.5u)*(time lt 10.5u)
let b_exc_pos_1u_mv = vecmax(dev)*1e3
let b_rec_pos_1u_ns = (vecmax(time*(dev gt 1m)) - 5.5001u)*1e9
let before = (time gt 10.5u - 20n)*(time lt 10.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 10.5u)*(time lt 18u)
let b_exc_neg_1u_mv = vecmax(dev)*1e3
let b_rec_neg_1u_ns = (vecmax(time*(dev gt 1m)) - 11.5001u)*1e9

let b = v(xdut2.b)
let before = (time gt 0.5u - 20n)*(time lt 0.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 0.5u)*(time lt 2.5u)
let b_exc_pos_10n_boost_mv = vecmax(dev)*1e3
let b_rec_pos_10n_boost_ns = (vecmax(time*(dev gt 1m)) - 0.5101u)*1e9
let before = (time gt 2.5u - 20n)*(time lt 2.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 2.5u)*(time lt 4.5u)
let b_exc_neg_10n_boost_mv = vecmax(dev)*1e3
let b_rec_neg_10n_boost_ns = (vecmax(time*(dev gt 1m)) - 2.5101u)*1e9
let before = (time gt 4.5u - 20n)*(time lt 4.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 4.5u)*(time lt 10.5u)
let b_exc_pos_1u_boost_mv = vecmax(dev)*1e3
let b_rec_pos_1u_boost_ns = (vecmax(time*(dev gt 1m)) - 5.5001u)*1e9
let before = (time gt 10.5u - 20n)*(time lt 10.5u)
let rest = mean(b*before)/mean(before)
let dev = abs(b - rest)*(time ge 10.5u)*(time lt 18u)
let b_exc_neg_1u_boost_mv = vecmax(dev)*1e3
let b_rec_neg_1u_boost_ns = (vecmax(time*(dev gt 1m)) - 11.5001u)*1e9

echo "b_exc_pos_10n_mv = $&b_exc_pos_10n_mv"
echo "b_exc_neg_10n_mv = $&b_exc_neg_10n_mv"
echo "b_exc_pos_1u_mv = $&b_exc_pos_1u_mv"
echo "b_exc_neg_1u_mv = $&b_exc_neg_1u_mv"
echo "b_rec_pos_10n_ns = $&b_rec_pos_10n_ns"
echo "b_rec_neg_10n_ns = $&b_rec_neg_10n_ns"
echo "b_rec_pos_1u_ns = $&b_rec_pos_1u_ns"
echo "b_rec_neg_1u_ns = $&b_rec_neg_1u_ns"
echo "b_exc_pos_10n_boost_mv = $&b_exc_pos_10n_boost_mv"
echo "b_exc_neg_10n_boost_mv = $&b_exc_neg_10n_boost_mv"
echo "b_exc_pos_1u_boost_mv = $&b_exc_pos_1u_boost_mv"
echo "b_exc_neg_1u_boost_mv = $&b_exc_neg_1u_boost_mv"
echo "b_rec_pos_10n_boost_ns = $&b_rec_pos_10n_boost_ns"
echo "b_rec_neg_10n_boost_ns = $&b_rec_neg_10n_boost_ns"
echo "b_rec_pos_1u_boost_ns = $&b_rec_pos_1u_boost_ns"
echo "b_rec_neg_1u_boost_ns = $&b_rec_neg_1u_boost_ns"
.endc

.end
