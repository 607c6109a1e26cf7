lpf small-signal impedance of the multiplier and of the whole filter

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vlow low_src 0 0
rlow low_src low 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k

* MULTIPLIER ALONE
* Node A is driven, and vcp follows it so that no signal flows in R.
xbias1 vdd 0 en ib1 v2i1 bias
xdut1 vdd 0 vcp1 ib1 low low high low low low vctrl1 lpf
vhold1 hold1 0 0.85
lhold1 hold1 vcp1 1e6
ecopy1 copy1 0 xdut1.a 0 1
ccopy1 copy1 vcp1 1
iac1 0 xdut1.a dc 0 ac 1

* MULTIPLIER WITH R
* vcp is grounded for signals.
xbias2 vdd 0 en ib2 v2i2 bias
xdut2 vdd 0 vcp2 ib2 low low high low low low vctrl2 lpf
vhold2 vcp2 0 0.85
iac2 0 xdut2.a dc 0 ac 1

* MIRROR INPUT
* Current goes into node B, and node A is grounded for signals.
xbias3 vdd 0 en ib3 v2i3 bias
xdut3 vdd 0 vcp3 ib3 low low high low low low vctrl3 lpf
vhold3 vcp3 0 0.85
cground3 xdut3.a 0 1
iac3 0 xdut3.b dc 0 ac 1

* WHOLE FILTER AT vcp, AND THE IDEAL NETWORK
xbias4 vdd 0 en ib4 v2i4 bias
xdut4 vdd 0 vcp4 ib4 low low high low low low vctrl4 lpf
vhold4 hold4 0 0.85
lhold4 hold4 vcp4 1e6
iac4 0 vcp4 dc 0 ac 1
lideal ideal 0 1e6
iideal 0 ideal dc 0 ac 1
rideal ideal ideal_a 4k
cideal1 ideal_a 0 210p
cideal2 ideal 0 3p
rideal3 ideal ideal_ctrl 6k
cideal3 ideal_ctrl 0 1.1p

* vctrl hangs on R3 alone, so it is pinned at DC through an inductor that is open at the test frequencies.
vfix fix 0 0.85
lfix1 fix vctrl1 1e6
lfix2 fix vctrl2 1e6
lfix3 fix vctrl3 1e6
lfix4 fix vctrl4 1e6

* LOADS
* The unused bias output feeds a diode like the V2I's input.
xdv1 v2i1 v2i1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv2 v2i2 v2i2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv3 v2i3 v2i3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xdv4 v2i4 v2i4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* The V2I is not built yet, so vctrl drives a degenerated input transistor in its place.
xv2i1 vdd vctrl1 s1 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i2 vdd vctrl2 s2 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i3 vdd vctrl3 s3 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xv2i4 vdd vctrl4 s4 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
rv2i1 s1 0 20k
rv2i2 s2 0 20k
rv2i3 s3 0 20k
rv2i4 s4 0 20k

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter

.control
set num_threads=1

* Each .ac run solves the operating point again, so the decade points share one
* run and 3 MHz has the other.
save v(xdut1.a) v(xdut2.a) v(xdut3.b) v(vcp4) v(ideal)
ac lin 1 3meg 3meg
let w = 2*pi*real(frequency)
let z1 = v(xdut1.a)
let cs = -1/(w*imag(z1))*1e12
let rs = real(z1)
set cs_3meg = $&cs
set rs_3meg = $&rs

* multiplier as a series R and C, at each frequency
ac dec 1 10k 10meg
let w = 2*pi*real(frequency)
let z1 = v(xdut1.a)
let cs = -1/(w*imag(z1))*1e12
let rs = real(z1)
foreach k 0 1 2 3
  let csk = cs[$k]
  let rsk = rs[$k]
  set cs_$k = $&csk
  set rs_$k = $&rsk
end

* explicit R from the two admittances at A, node B's admittance, and the whole filter
let gr = real(1/v(xdut2.a)[1] - 1/v(xdut1.a)[1])
let yb = 1/v(xdut3.b)[1]
let gb = real(yb)
let cb = imag(yb)/w[1]
set gr = $&gr
set gb = $&gb
set cb = $&cb
let zerr = abs(v(vcp4)[2] - v(ideal)[2])/abs(v(ideal)[2])*100

let ceff_10k_pf = $cs_0
let ceff_100k_pf = $cs_1
let ceff_1m_pf = $cs_2
let ceff_3m_pf = $cs_3meg
let ceff_10m_pf = $cs_3
let rmult_100k_ohm = $rs_1
let rmult_1m_ohm = $rs_2
let rexp_ohm = 1/$gr
let rtot_1m_ohm = rexp_ohm + rmult_1m_ohm
* C1 is the low-frequency capacitance over M + 1 = 16
let cnode_b_pf = $cb*1e12 - ceff_10k_pf/16
let mirror_pole_mhz = $gb/(2*pi*cnode_b_pf*1e-12)*1e-6
let zerr_1m_pct = zerr
echo "ceff_10k_pf = $&ceff_10k_pf"
echo "ceff_100k_pf = $&ceff_100k_pf"
echo "ceff_1m_pf = $&ceff_1m_pf"
echo "ceff_3m_pf = $&ceff_3m_pf"
echo "ceff_10m_pf = $&ceff_10m_pf"
echo "rmult_100k_ohm = $&rmult_100k_ohm"
echo "rmult_1m_ohm = $&rmult_1m_ohm"
echo "rexp_ohm = $&rexp_ohm"
echo "rtot_1m_ohm = $&rtot_1m_ohm"
echo "cnode_b_pf = $&cnode_b_pf"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
echo "zerr_1m_pct = $&zerr_1m_pct"
.endc

.end
