lpf preset levels per code, driver strength, and its leakage when off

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
* Preset is high and vctrl is free.
xbias1 vdd 0 en ib1 v2i1 bias
xdut1 vdd 0 vcp1 ib1 preset low plev3 plev2 plev1 plev0 vctrl1 lpf

* STRENGTH
* Preset is high at the same code, and the bench forces vctrl.
xbias2 vdd 0 en ib2 v2i2 bias
xdut2 vdd 0 vcp2 ib2 preset low plev3 plev2 plev1 plev0 vctrl2 lpf
vforce vctrl2 0 0.85

* LEAKAGE
* Preset is low, and vctrl and vcp are forced to one voltage.
xbias3 vdd 0 en ib3 v2i3 bias
xdut3 vdd 0 vcp3 ib3 low low plev3 plev2 plev1 plev0 vctrl3 lpf
vleak vctrl3 0 0.85
vleak_cp vcp3 0 0.85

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

* level at each code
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
  set vpre_$code = $&level
end

* driver at code 8, forced 0.6 V below and above its level and 10 mV either side
alter vp3 dc = $vsup
alter vp2 dc = 0
alter vp1 dc = 0
alter vp0 dc = 0
op
let lev = v(vctrl1)
let below = lev - 0.6
let above = lev + 0.6
let near_below = lev - 0.01
let near_above = lev + 0.01
set above = $&above
set near_below = $&near_below
set near_above = $&near_above
alter vforce dc = $&below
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

* leakage of the idle driver across the window
foreach vl 0.5 0.85 1.2
  alter vleak dc = $vl
  alter vleak_cp dc = $vl
  op
  let leak = abs(i(vleak))*1e9
  set leak_$vl = $&leak
end

let steps = vector(14)
let steps[0] = $vpre_2 - $vpre_1
let steps[1] = $vpre_3 - $vpre_2
let steps[2] = $vpre_4 - $vpre_3
let steps[3] = $vpre_5 - $vpre_4
let steps[4] = $vpre_6 - $vpre_5
let steps[5] = $vpre_7 - $vpre_6
let steps[6] = $vpre_8 - $vpre_7
let steps[7] = $vpre_9 - $vpre_8
let steps[8] = $vpre_10 - $vpre_9
let steps[9] = $vpre_11 - $vpre_10
let steps[10] = $vpre_12 - $vpre_11
let steps[11] = $vpre_13 - $vpre_12
let steps[12] = $vpre_14 - $vpre_13
let steps[13] = $vpre_15 - $vpre_14
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let vpre_01_mv = $vpre_1
let vpre_08_mv = $vpre_8
let vpre_15_mv = $vpre_15
let isrc_ua = $isrc
let isnk_ua = $isnk
let rout_ohm = $rout
let ileak_na = max($leak_0.5, max($leak_0.85, $leak_1.2))
echo "vpre_01_mv = $&vpre_01_mv"
echo "vpre_08_mv = $&vpre_08_mv"
echo "vpre_15_mv = $&vpre_15_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
echo "rout_ohm = $&rout_ohm"
echo "ileak_na = $&ileak_na"
echo "levels in mV, codes 0 to 15: $vpre_0 $vpre_1 $vpre_2 $vpre_3 $vpre_4 $vpre_5 $vpre_6 $vpre_7 $vpre_8 $vpre_9 $vpre_10 $vpre_11 $vpre_12 $vpre_13 $vpre_14 $vpre_15"
.endc

.end
