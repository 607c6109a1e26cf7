lpf in lock conditions hit by 230 uA pump pulses, boost low and high, and acquisition from a 50 mV release error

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

* ACQUISITION FROM THE RELEASE BOUND
* The third and fourth filters have boost low, as from the release on, and each is
* closed in a loop of behavioural detector, pump and oscillator from 0.2 us. The
* lock point lies 50 mV under the start for the third and 50 mV over it for the
* fourth, the most that the code search leaves (half a code step and one count of
* its 64-cycle window at N = 16). The third's pump sinks, which pulls node B down
* towards M1's cut-off. The loop gain is 1.3 times nominal (150 uA with 0.403 /V
* against 0.31 /V), over the gain window's top of 1.27, because the current through
* R grows with it.
.param icp_acquire = 150u
.param kf_acquire = 0.403
.param error_acquire = 50m
xbias3 vdd 0 en ib3 v2i3 bias
xdut3 vdd 0 vcp3 ib3 low low high low low low vctrl3 lpf
xbias4 vdd 0 en ib4 v2i4 bias
xdut4 vdd 0 vcp4 ib4 low low high low low low vctrl4 lpf
shold5 hold vcp3 release 0 hold_switch
shold6 hold vctrl3 release 0 hold_switch
shold7 hold vcp4 release 0 hold_switch
shold8 hold vctrl4 release 0 hold_switch

* Each phase is the feedback's lead in reference cycles. The detector's pulse starts
* on each reference edge (vtick, so that the run has a breakpoint there) and lasts
* that share of the cycle, up to a whole one.
vtick tick 0 pulse(0 1 0.2u 10p 10p 19.98n 40n)
cphase3 phase3 0 1
cphase4 phase4 0 1
rphase3 phase3 0 1e12
rphase4 phase4 0 1e12
bphase3 0 phase3 i = (time > 0.2u)*25e6*(exp(kf_acquire*(v(vctrl3) - 0.85 + error_acquire)) - 1)
bphase4 0 phase4 i = (time > 0.2u)*25e6*(exp(kf_acquire*(v(vctrl4) - 0.85 - error_acquire)) - 1)
bcycle cycle 0 v = (time - 0.2u)/40n - floor((time - 0.2u)/40n)
bgate3 gate3 0 v = (time > 0.2u)*0.5*(1 + tanh((min(abs(v(phase3)), 1) - v(cycle))/1e-3))
bgate4 gate4 0 v = (time > 0.2u)*0.5*(1 + tanh((min(abs(v(phase4)), 1) - v(cycle))/1e-3))
bpump3 0 vcp3 i = -icp_acquire*sgn(v(phase3))*v(gate3)*(v(phase3) < 0 ? 0.5*(1 + tanh(({vdd} - 0.45 - v(vcp3))/0.02)) : 0.5*(1 + tanh((v(vcp3) - 0.45)/0.02)))
bpump4 0 vcp4 i = -icp_acquire*sgn(v(phase4))*v(gate4)*(v(phase4) < 0 ? 0.5*(1 + tanh(({vdd} - 0.45 - v(vcp4))/0.02)) : 0.5*(1 + tanh((v(vcp4) - 0.45)/0.02)))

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
xdv3 v2i3 v2i3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv4 v2i4 v2i4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The pump's cascoded output devices add capacitance at vcp.
cpump1 vcp1 0 0.2p
cpump2 vcp2 0 0.2p
cpump3 vcp3 0 0.2p
cpump4 vcp4 0 0.2p
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i1 vdd vctrl1 s1 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i2 vdd vctrl2 s2 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i1 s1 0 20k
rv2i2 s2 0 20k
xv2i3 vdd vctrl3 s3 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i4 vdd vctrl4 s4 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i3 s3 0 20k
rv2i4 s4 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter

.control
set num_threads=1
save v(xdut1.b) v(xdut2.b) v(xdut3.b) v(xdut4.b) v(vcp3) v(vctrl3) v(vcp4) v(vctrl4) v(phase3) v(phase4)
save @m.xdut1.xmm1.msky130_fd_pr__nfet_01v8[id] @m.xdut2.xmm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut3.xmm1.msky130_fd_pr__nfet_01v8[id] @m.xdut4.xmm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut3.xmm2.msky130_fd_pr__nfet_01v8[id]
save @r.xdut3.xr1.x0.rend1[i] @r.xdut4.xr1.x0.rend1[i]
* The longest step is 0.5 ns, so that the detector's pulses of a few ns are resolved:
* at 2 ns the acquisition figures moved by up to 10 %, at 0.2 ns by up to 3 %.
tran 0.1n 18u 0 0.5n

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

* node B's share of each pulse: the largest change of M1's current from its rest
* before the pulse, over that rest current (100 % and more: M1 cut off or doubled)
let m1 = @m.xdut1.xmm1.msky130_fd_pr__nfet_01v8[id]
let before = (time gt 0.5u - 20n)*(time lt 0.5u)
let rest = mean(m1*before)/mean(before)
let b_share_pos_10n_pct = vecmax(abs(m1 - rest)*(time ge 0.5u)*(time lt 2.5u))/rest*100
let before = (time gt 2.5u - 20n)*(time lt 2.5u)
let rest = mean(m1*before)/mean(before)
let b_share_neg_10n_pct = vecmax(abs(m1 - rest)*(time ge 2.5u)*(time lt 4.5u))/rest*100
let before = (time gt 4.5u - 20n)*(time lt 4.5u)
let rest = mean(m1*before)/mean(before)
let b_share_pos_1u_pct = vecmax(abs(m1 - rest)*(time ge 4.5u)*(time lt 10.5u))/rest*100
let before = (time gt 10.5u - 20n)*(time lt 10.5u)
let rest = mean(m1*before)/mean(before)
let b_share_neg_1u_pct = vecmax(abs(m1 - rest)*(time ge 10.5u)*(time lt 18u))/rest*100

let m1 = @m.xdut2.xmm1.msky130_fd_pr__nfet_01v8[id]
let before = (time gt 0.5u - 20n)*(time lt 0.5u)
let rest = mean(m1*before)/mean(before)
let b_share_pos_10n_boost_pct = vecmax(abs(m1 - rest)*(time ge 0.5u)*(time lt 2.5u))/rest*100
let before = (time gt 2.5u - 20n)*(time lt 2.5u)
let rest = mean(m1*before)/mean(before)
let b_share_neg_10n_boost_pct = vecmax(abs(m1 - rest)*(time ge 2.5u)*(time lt 4.5u))/rest*100
let before = (time gt 4.5u - 20n)*(time lt 4.5u)
let rest = mean(m1*before)/mean(before)
let b_share_pos_1u_boost_pct = vecmax(abs(m1 - rest)*(time ge 4.5u)*(time lt 10.5u))/rest*100
let before = (time gt 10.5u - 20n)*(time lt 10.5u)
let rest = mean(m1*before)/mean(before)
let b_share_neg_1u_boost_pct = vecmax(abs(m1 - rest)*(time ge 10.5u)*(time lt 18u))/rest*100

* ACQUISITION
* The class-A limit is what M1 and the x15 mirror carry at rest, before 0.2 us. Node B's
* share is M1's largest change from that rest over its rest, after the release.
let before = (time gt 0.1u)*(time lt 0.2u)
let after = time ge 0.2u
let m1 = @m.xdut3.xmm1.msky130_fd_pr__nfet_01v8[id]
let rest = mean(m1*before)/mean(before)
let m2 = @m.xdut3.xmm2.msky130_fd_pr__nfet_01v8[id]
let acq_m1_rest_ua = rest*1e6
let acq_mirror_ratio = mean(m2*before)/mean(before)/rest
let acq_limit_ua = (rest + mean(m2*before)/mean(before))*1e6
let acq_b_share_down_pct = (rest - vecmin(m1 + (1 - after)))/rest*100
let b = v(xdut3.b)
let acq_b_exc_down_mv = vecmax(abs(b - mean(b*before)/mean(before))*after)*1e3
let m1 = @m.xdut4.xmm1.msky130_fd_pr__nfet_01v8[id]
let rest = mean(m1*before)/mean(before)
let acq_b_share_up_pct = (vecmax(m1*after) - rest)/rest*100
let b = v(xdut4.b)
let acq_b_exc_up_mv = vecmax(abs(b - mean(b*before)/mean(before))*after)*1e3
let acq_vctrl3_end_mv = v(vctrl3)[length(time) - 1]*1e3
let acq_vctrl4_end_mv = v(vctrl4)[length(time) - 1]*1e3

* The current through R from vcp into node A, from the resistor's head, at each
* moment and as the mean over one reference cycle. linearize leaves a new plot, so
* the means come last.
let ir3 = -@r.xdut3.xr1.x0.rend1[i]
let ir4 = -@r.xdut4.xr1.x0.rend1[i]
let acq_ir_max_down_ua = vecmax(abs(ir3))*1e6
let acq_ir_max_up_ua = vecmax(abs(ir4))*1e6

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
echo "b_share_pos_10n_pct = $&b_share_pos_10n_pct"
echo "b_share_neg_10n_pct = $&b_share_neg_10n_pct"
echo "b_share_pos_1u_pct = $&b_share_pos_1u_pct"
echo "b_share_neg_1u_pct = $&b_share_neg_1u_pct"
echo "b_share_pos_10n_boost_pct = $&b_share_pos_10n_boost_pct"
echo "b_share_neg_10n_boost_pct = $&b_share_neg_10n_boost_pct"
echo "b_share_pos_1u_boost_pct = $&b_share_pos_1u_boost_pct"
echo "b_share_neg_1u_boost_pct = $&b_share_neg_1u_boost_pct"
echo "acq_m1_rest_ua = $&acq_m1_rest_ua"
echo "acq_mirror_ratio = $&acq_mirror_ratio"
echo "acq_limit_ua = $&acq_limit_ua"
echo "acq_ir_max_down_ua = $&acq_ir_max_down_ua"
echo "acq_ir_max_up_ua = $&acq_ir_max_up_ua"
echo "acq_b_share_down_pct = $&acq_b_share_down_pct"
echo "acq_b_share_up_pct = $&acq_b_share_up_pct"
echo "acq_b_exc_down_mv = $&acq_b_exc_down_mv"
echo "acq_b_exc_up_mv = $&acq_b_exc_up_mv"
echo "acq_vctrl3_end_mv = $&acq_vctrl3_end_mv"
echo "acq_vctrl4_end_mv = $&acq_vctrl4_end_mv"

linearize ir3 ir4
let charge3 = integ(ir3)
let charge4 = integ(ir4)
let points = length(charge3)
let window = 400
let acq_ir_peak_down_ua = vecmax(abs(charge3[window, points - 1] - charge3[0, points - 1 - window]))/40n*1e6
let acq_ir_peak_up_ua = vecmax(abs(charge4[window, points - 1] - charge4[0, points - 1 - window]))/40n*1e6
echo "acq_ir_peak_down_ua = $&acq_ir_peak_down_ua"
echo "acq_ir_peak_up_ua = $&acq_ir_peak_up_ua"
.endc

.end
