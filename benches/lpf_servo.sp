lpf preset servo stepped one code up and back, at plev 8 and 9

* SUPPLY AND CONTROLS
* plev0 rises at 2 us and falls at 4 us with 1 ns edges, so the tap moves by one code.
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpreset preset_src 0 {vdd}
rpreset preset_src preset 1k
rplev3 preset_src plev3 1k
vlow low_src 0 0
rlow low_src low 1k
rplev2 low_src plev2 1k
rplev1 low_src plev1 1k
vp0 p0_src 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
rplev0 p0_src plev0 1k

* DEVICE UNDER TEST
xbias vdd 0 en ib ib_v2i bias
xdut vdd 0 vcp ib preset low plev3 plev2 plev1 plev0 vctrl lpf

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xd_v2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The pump is off in calibration, and its cascoded output devices add capacitance at vcp.
cpump vcp 0 0.2p
* vctrl drives a degenerated input transistor in place of the V2I, whose own bench is elsewhere.
xv2i vdd vctrl sv2i 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i sv2i 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter
* vcp floats on R and R3 here, and gmin stepping alone ended with vcp at -43 V once the
* driver sat behind its release switch, so Newton starts the filter nodes at the level.
.nodeset v(vcp)=0.85 v(xdut.a)=0.85

.control
set num_threads=1
tran 0.5n 6u 0 0.5n

* replica node r against its level at the end of each step: overshoot as a share of the step,
* and the last time it is more than 0.5 mV away
let r = v(xdut.r)
let before = (time gt 1.9u)*(time lt 2u)
let start = mean(r*before)/mean(before)
let after = (time gt 3.9u)*(time lt 4u)
let upper = mean(r*after)/mean(after)
let before = (time gt 5.9u)*(time le 6u)
let lower = mean(r*before)/mean(before)
let rise = (time ge 2u)*(time lt 4u)
let fall = (time ge 4u)*(time le 6u)
let servo_up_mv = (upper - start)*1e3
let servo_overshoot_up_pct = vecmax((r - upper)*rise)/(upper - start)*100
let servo_overshoot_down_pct = vecmax((lower - r)*fall)/(upper - lower)*100
let servo_settle_up_ns = (vecmax(time*rise*(abs(r - upper) gt 0.5m)) - 2u)*1e9
let servo_settle_down_ns = (vecmax(time*fall*(abs(r - lower) gt 0.5m)) - 4u)*1e9

* Filter nodes outside the rails mean a false operating point at the start, and the
* reference to a missing vector then voids the run.
let lowest = min(vecmin(v(vcp)), vecmin(v(xdut.a)))
let highest = max(vecmax(v(vcp)), vecmax(v(xdut.a)))
if (lowest < -0.1) | (highest > vecmax(v(vdd)) + 0.1)
  echo "false operating point: filter nodes from $&lowest to $&highest V"
  let void = false_operating_point
end
echo "servo_up_mv = $&servo_up_mv"
echo "servo_overshoot_up_pct = $&servo_overshoot_up_pct"
echo "servo_overshoot_down_pct = $&servo_overshoot_down_pct"
echo "servo_settle_up_ns = $&servo_settle_up_ns"
echo "servo_settle_down_ns = $&servo_settle_down_ns"
.endc

.end
