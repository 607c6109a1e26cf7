ring frequency drift after start from the operating point

* SUPPLIES
vring vdd_ring 0 {vdd}
vaux vdd 0 {vdd}

* BIAS
ven_in en_in 0 {vdd}
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_lpf ib_v2i bias
xd_lpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CONTROL VOLTAGE, PRESET AND BAND CODE
* Band 12 at the preset vctrl runs near 800 MHz at tt, with its two upper
* bits open and its two lower bits closed. The code lines are static, so a
* 2 kOhm driver resistance stands in for the logic.
vset vset 0 0.85
rset vset vctrl 6k
vpre pre_in 0 0
rpre pre_in preset 2k
vband3 b3_in 0 {vdd}
vband2 b2_in 0 {vdd}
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
* p0 and n0 are held apart during the operating point, as in the loop runs,
* and released at the start. The bank's plates start from the DC solution
* and see the ring's common-mode step through the units.
.ic v(p0)={vdd-0.1} v(n0)={vdd-0.6}

.control
set num_threads=1

* PROBE FOR THE TIME STEP
save p3 n3
tran 20p 40n
meas tran tp1 when v(p3)=v(n3) rise=4 > /dev/null
meas tran tp2 when v(p3)=v(n3) rise=14 > /dev/null
let fprobe = 10/(tp2-tp1)
let tstep = 1/(fprobe*1.05*50)
let ncyc = floor(100n*fprobe*0.95)
set tstep = $&tstep
set ncyc = $&ncyc
destroy all

* RUN
* Frequency over three 100 ns windows. Bit 3 of stage 0 is switched out and
* bit 0 is switched in, and the mean of one plate of each is followed.
save p3 n3 xring.plate_p0_3 xring.plate_p0_0
tran $tstep 1u
meas tran ta1 when v(p3)=v(n3) rise=1 from=50n > /dev/null
meas tran tb1 when v(p3)=v(n3) rise=$ncyc from=50n > /dev/null
meas tran ta2 when v(p3)=v(n3) rise=1 from=450n > /dev/null
meas tran tb2 when v(p3)=v(n3) rise=$ncyc from=450n > /dev/null
meas tran ta3 when v(p3)=v(n3) rise=1 from=900n > /dev/null
meas tran tb3 when v(p3)=v(n3) rise=$ncyc from=900n > /dev/null
meas tran off1 avg v(xring.plate_p0_3) from=50n to=150n > /dev/null
meas tran off3 avg v(xring.plate_p0_3) from=900n to=1u > /dev/null
meas tran on1 avg v(xring.plate_p0_0) from=50n to=150n > /dev/null
meas tran on3 avg v(xring.plate_p0_0) from=900n to=1u > /dev/null

* FIGURES
let cycles = $ncyc - 1
let f1 = cycles/(tb1-ta1)
let f2 = cycles/(tb2-ta2)
let f3 = cycles/(tb3-ta3)
let f_mhz = f1/1e6
let drift_mid_ppm = (f2-f1)/f1*1e6
let drift_ppm = (f3-f1)/f1*1e6
let plate_out_mv = off1*1000
let plate_out_shift_mv = (off3-off1)*1000
let plate_in_mv = on1*1000
let plate_in_shift_mv = (on3-on1)*1000
echo "f_mhz = $&f_mhz"
echo "drift_mid_ppm = $&drift_mid_ppm"
echo "drift_ppm = $&drift_ppm"
echo "plate_out_mv = $&plate_out_mv"
echo "plate_out_shift_mv = $&plate_out_shift_mv"
echo "plate_in_mv = $&plate_in_mv"
echo "plate_in_shift_mv = $&plate_in_shift_mv"
.endc
.end
