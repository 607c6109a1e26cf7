ring band 15 at the top of the control window

* SUPPLIES
vring vdd_ring 0 {vdd}
vaux vdd 0 {vdd}

* BIAS
ven_in en_in 0 {vdd}
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_lpf ib_v2i bias
xd_lpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CONTROL VOLTAGE AND BAND CODE
* vctrl comes through the filter's output resistance, and the static code
* lines through a 2 kOhm driver resistance that stands in for the logic.
vset vset 0 1.2
rset vset vctrl 6k
vpre pre_in 0 0
rpre pre_in preset 2k
vband b_in 0 {vdd}
rband3 b_in band3 2k
rband2 b_in band2 2k
rband1 b_in band1 2k
rband0 b_in band0 2k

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
* The V2I's xhigh_po body also has a solution with tune_src near 65 V and no
* tuning current, which plain Newton can reach; the node sets start the
* operating point near the true one, and a run that still misses it prints
* no figure.
ikick 0 p0 pwl(0 0 10p 200u 50p 200u 60p 0)
.nodeset v(xv2i.tune_src)=0.3 v(xv2i.sense)=1.1 v(xv2i.tune_top)=1.4

.control
set num_threads=1

* PROBE
* A short coarse run gives the period, so that the measuring run steps at
* 1/50 of a period 30 % shorter and lasts 34 periods. Rise 8 of the probe comes
* within 20 ns down to 450 MHz, and the probe, from the same band and vctrl, has
* been within 0.2 % of the measured frequency.
tran 20p 20n
meas tran tp1 when v(p3)=v(n3) rise=5
meas tran tp2 when v(p3)=v(n3) rise=8
let fprobe = 3/(tp2-tp1)
set fprobe = $&fprobe
destroy all
setplot const
let guess = $fprobe

* MEASURE
* Rises 10 to 20 and 20 to 30 must agree within 0.2 %, or the ring has not
* settled and the run has no figure.
let tstep = 1/(guess*1.3*50)
let tstop = 34/guess
tran $&tstep $&tstop
meas tran t1 when v(p3)=v(n3) rise=10
meas tran t2 when v(p3)=v(n3) rise=20
meas tran t3 when v(p3)=v(n3) rise=30
let fa = 10/(t2-t1)
let fb = 10/(t3-t2)
let drift_pct = 100*abs(fb-fa)/fb
meas tran tune_src avg v(xv2i.tune_src) from=t1 to=t3
meas tran vc avg v(vctrl) from=t1 to=t3
let off_point = (tune_src lt 0.02) + (tune_src gt vc)
let fmax_mhz = 20/(t3-t1)/1e6
print drift_pct
print tune_src
if off_point gt 0
  echo "ring: the V2I is off its true operating point (tune_src outside 0.02 V to vctrl), so fmax_mhz is not printed"
else
  if drift_pct gt 0.2
    echo "ring: not settled, rises 10 to 20 and 20 to 30 differ by more than 0.2 %, so fmax_mhz is not printed"
  else
    print fmax_mhz
  end
end
.endc
.end
