ring and v2i frequency with a held band

* SUPPLIES
vring vdd_ring 0 {vdd}
vaux vdd 0 {vdd}

* BIAS
ven_in en_in 0 {vdd}
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_lpf ib_v2i bias
xd_lpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CONTROL VOLTAGE, PRESET AND BAND CODE
* vctrl comes through the filter's output resistance. The code lines are
* static, so a 2 kOhm driver resistance stands in for the logic.
vset vset 0 0.85
rset vset vctrl 6k
vpre pre_in 0 0
rpre pre_in preset 2k
vband3 b3_in 0 0
vband2 b2_in 0 0
vband1 b1_in 0 0
vband0 b0_in 0 0
rband3 b3_in band3 2k
rband2 b2_in band2 2k
rband1 b1_in band1 2k
rband0 b0_in band0 2k

* DEVICE UNDER TEST
xv2i vdd_ring 0 vctrl ib_v2i preset itail iref v2i
* The pump's reference diode, 4 units of W 2 / L 2, loads iref.
xd_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xring vdd_ring 0 itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 ring

* OUTPUT BUFFER INPUT
* The buffer's input pair and its wire stand in for the buffer.
xbufp bufd_p p3 buf_tail 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xbufn bufd_n n3 buf_tail 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
rbufp vdd bufd_p 2k
rbufn vdd bufd_n 2k
rbuft buf_tail 0 3k
cwire_p p3 0 5f
cwire_n n3 0 5f

* START
* A 10 fC kick on p0 starts the ring from its balanced operating point.
ikick 0 p0 pwl(0 0 10p 200u 50p 200u 60p 0)

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = $&vddv

* PROBE BAND 0 FOR THE FIRST TIME STEP
tran 20p 60n
meas tran tp1 when v(p3)=v(n3) rise=5 > /dev/null
meas tran tp2 when v(p3)=v(n3) rise=8 > /dev/null
let fprobe = 3/(tp2-tp1)
set fprobe = $&fprobe
destroy all

* BANDS 0, 8 AND 15 AT THE PRESET
* k = 0, 1, 2 runs bands 0, 8 and 15, which run about 1, 1.7 and 4 times
* as fast as band 0.
setplot const
let fh = vector(3)*0
let ratio = vector(3)
let ratio[0] = 1
let ratio[1] = 1.7
let ratio[2] = 4
foreach k 0 1 2
  setplot const
  let bv = 8*$k - ($k eq 2)
  let bit3 = floor(bv/8)
  let bit2 = floor((bv-8*bit3)/4)
  let bit1 = floor((bv-8*bit3-4*bit2)/2)
  let bit0 = bv-8*bit3-4*bit2-2*bit1
  let v3 = bit3*$vddv
  let v2 = bit2*$vddv
  let v1 = bit1*$vddv
  let v0 = bit0*$vddv
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let guess = $fprobe*ratio[$k]
  let tstep = 1/(guess*1.4*50)
  let tstop = 32/(guess*0.75)
  tran $&tstep $&tstop
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(p3)=v(n3) rise=10 > /dev/null
  meas tran t2 when v(p3)=v(n3) rise=30 > /dev/null
  let fr = 20/(t2-t1)
  set fr = $&fr
  setplot const
  let fh[$k] = $fr/1e6
  destroy all
end
setplot const
let f_held_b00_mhz = fh[0]
let f_held_b08_mhz = fh[1]
let f_held_b15_mhz = fh[2]
echo "f_held_b00_mhz = $&f_held_b00_mhz"
echo "f_held_b08_mhz = $&f_held_b08_mhz"
echo "f_held_b15_mhz = $&f_held_b15_mhz"
.endc
.end
