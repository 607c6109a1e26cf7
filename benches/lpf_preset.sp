lpf preset levels from the tap string, driver strength, and the idle driver and string

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpreset preset_src 0 {vdd}
rpreset preset_src preset 1k
vlow low_src 0 0
rlow low_src low 1k
vp3 p3_src 0 0
vp2 p2_src 0 0
vp1 p1_src 0 0
vp0 p0_src 0 0
rp3 p3_src plev3 1k
rp2 p2_src plev2 1k
rp1 p1_src plev1 1k
rp0 p0_src plev0 1k

* LEVELS
<<<<<<< HEAD
* Preset is high and vctrl is free. No DC current flows in R3, so vcp is tied to vctrl
* and no xhigh_po resistor has a free end.
xbias1 vdd 0 en ib1 v2i1 bias
=======
* Preset is high and vctrl is free. No DC current flows in R3 or R, so vcp and node A
* are tied to vctrl and no xhigh_po resistor has a free end. With node A left on its
* switches, one mismatch sample found code 8 at -5.2 V, node A at +8.5 V.
xbias1 vdd 0 en cp1 ib1 v2i1 bias
>>>>>>> kick
xdut1 vdd 0 vcp1 ib1 preset low plev3 plev2 plev1 plev0 vctrl1 lpf
vtie_cp1 vcp1 vctrl1 0
vtie_a1 xdut1.a vctrl1 0

* STRENGTH
<<<<<<< HEAD
* Preset is high at the same code, and the bench forces vctrl, with vcp tied to it.
xbias2 vdd 0 en ib2 v2i2 bias
=======
* Preset is high at the same code, and the bench forces vctrl, with vcp and node A tied to it.
xbias2 vdd 0 en cp2 ib2 v2i2 bias
>>>>>>> kick
xdut2 vdd 0 vcp2 ib2 preset low plev3 plev2 plev1 plev0 vctrl2 lpf
vforce vctrl2 0 0.85
vtie_cp2 vcp2 vctrl2 0
vtie_a2 xdut2.a vctrl2 0

* IDLE
* Preset is low, and vctrl, vcp and node A are forced to one voltage. Node A is held
* because the multiplier's output is two current sources, which leave it on R alone.
xbias3 vdd 0 en ib3 v2i3 bias
xdut3 vdd 0 vcp3 ib3 low low plev3 plev2 plev1 plev0 vctrl3 lpf
vleak vctrl3 0 0.85
vleak_cp vcp3 0 0.85
vleak_a xdut3.a 0 0.85

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xdv1 v2i1 v2i1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv2 v2i2 v2i2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv3 v2i3 v2i3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i1 vdd vctrl1 s1 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i1 s1 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = $&vsup

* level at each code, and its error against the code map (0.45 V + 50 mV a code at 1.8 V, scaled with vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)*$vsup
  let b2 = (floor($code/4) - 2*floor($code/8))*$vsup
  let b1 = (floor($code/2) - 2*floor($code/4))*$vsup
  let b0 = ($code - 2*floor($code/2))*$vsup
  alter vp3 dc = $&b3
  alter vp2 dc = $&b2
  alter vp1 dc = $&b1
  alter vp0 dc = $&b0
  op
  let level = v(vctrl1)*1e3
  set level_$code = $&level
end
let string = abs(@m.xdut1.xmst.msky130_fd_pr__pfet_01v8[id])*1e6
set string = $&string

* driver at code 8, forced 0.6 V below and above its level and 10 mV either side
alter vp3 dc = $vsup
alter vp2 dc = 0
alter vp1 dc = 0
alter vp0 dc = 0
let lev = $level_8/1e3
let below = lev - 0.6
let above = lev + 0.6
let near_below = lev - 0.01
let near_above = lev + 0.01
set below = $&below
set above = $&above
set near_below = $&near_below
set near_above = $&near_above
alter vforce dc = $below
op
let isrc = i(vforce)*1e6
set isrc = $&isrc
alter vforce dc = $above
op
let isnk = -i(vforce)*1e6
set isnk = $&isnk
alter vforce dc = $near_below
op
let ilow = i(vforce)
set ilow = $&ilow
alter vforce dc = $near_above
op
let rout = 0.02/($ilow - i(vforce))
set rout = $&rout

* idle driver's leakage into vctrl across the window, and the idle string's current
foreach vl 0.5 0.85 1.2
  alter vleak dc = $vl
  alter vleak_cp dc = $vl
  alter vleak_a dc = $vl
  op
  let leak = abs(i(vleak))*1e9
  set leak_$vl = $&leak
end
let string_off = abs(@m.xdut3.xmst.msky130_fd_pr__pfet_01v8[id])*1e9
set string_off = $&string_off

* FIGURES
compose levels values $level_0 $level_1 $level_2 $level_3 $level_4 $level_5 $level_6 $level_7
+ $level_8 $level_9 $level_10 $level_11 $level_12 $level_13 $level_14 $level_15
let errors = levels[0,14] - (450 + 50*vector(15))*$vsup/1.8

* A level outside the rails or an idle current of microamps is a false DC solution, and the
* reference to a missing vector then voids the run.
let lowest = vecmin(levels)
let highest = vecmax(levels)
let idle = max($leak_0.5, max($leak_0.85, $leak_1.2))
if (lowest < 0) | (highest > 1000*$vsup) | (idle > 1000)
  echo "false operating point: levels $&lowest to $&highest mV, idle current $&idle nA"
  let void = false_operating_point
end
let plev0_mv = levels[0]
let plev1_mv = levels[1]
let plev2_mv = levels[2]
let plev3_mv = levels[3]
let plev4_mv = levels[4]
let plev5_mv = levels[5]
let plev6_mv = levels[6]
let plev7_mv = levels[7]
let plev8_mv = levels[8]
let plev9_mv = levels[9]
let plev10_mv = levels[10]
let plev11_mv = levels[11]
let plev12_mv = levels[12]
let plev13_mv = levels[13]
let plev14_mv = levels[14]
let plev15_mv = levels[15]
let code8_error_mv = errors[8]
let worst = vecmax(abs(errors))
let code_error_max_mv = vecmax(errors*(abs(errors) eq worst))
let code_error_max_mv = code_error_max_mv + vecmin(errors*(abs(errors) eq worst))
let steps = levels[1,14] - levels[0,13]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let isrc_ua = $isrc
let isnk_ua = $isnk
let rout_ohm = $rout
let string_ua = $string
let string_off_na = $string_off
let ileak_na = max($leak_0.5, max($leak_0.85, $leak_1.2))
echo "plev0_mv = $&plev0_mv"
echo "plev1_mv = $&plev1_mv"
echo "plev2_mv = $&plev2_mv"
echo "plev3_mv = $&plev3_mv"
echo "plev4_mv = $&plev4_mv"
echo "plev5_mv = $&plev5_mv"
echo "plev6_mv = $&plev6_mv"
echo "plev7_mv = $&plev7_mv"
echo "plev8_mv = $&plev8_mv"
echo "plev9_mv = $&plev9_mv"
echo "plev10_mv = $&plev10_mv"
echo "plev11_mv = $&plev11_mv"
echo "plev12_mv = $&plev12_mv"
echo "plev13_mv = $&plev13_mv"
echo "plev14_mv = $&plev14_mv"
echo "plev15_mv = $&plev15_mv"
echo "code8_error_mv = $&code8_error_mv"
echo "code_error_max_mv = $&code_error_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
echo "rout_ohm = $&rout_ohm"
echo "string_ua = $&string_ua"
echo "string_off_na = $&string_off_na"
echo "ileak_na = $&ileak_na"
.endc

.end
