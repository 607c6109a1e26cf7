loop gain Icp R Kvco/f at the preset in each band of band_mask, with the pump at its table code

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ven_in en_in 0 {vdd}
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_lpf ib_v2i bias
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1

* CONTROL VOLTAGE, BAND AND PUMP CODES
* vctrl comes through the filter's output resistance. The code lines are
* static, so a 2 kOhm driver resistance stands in for the logic.
vset vset 0 0.85
rset vset vctrl 6k
vband3 b3_in 0 0
vband2 b2_in 0 0
vband1 b1_in 0 0
vband0 b0_in 0 0
rband3 b3_in band3 2k
rband2 b2_in band2 2k
rband1 b1_in band1 2k
rband0 b0_in band0 2k
vicp3 c3_in 0 0
vicp2 c2_in 0 0
vicp1 c1_in 0 0
vicp0 c0_in 0 0
ricp3 c3_in icp3 2k
ricp2 c2_in icp2 2k
ricp1 c1_in icp1 2k
ricp0 c0_in icp0 2k

* V2I, RING AND OUTPUT BUFFER
xv2i vdd 0 vctrl ib_v2i low itail iref v2i
xring vdd 0 itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 ring
xout vdd 0 p3 n3 clk_out clk mon outbuf
cload clk_out 0 100f

* PUMP ON THE V2I'S IREF, UP HELD ON INTO 0.85 V
xcp vdd 0 high low low high icp3 icp2 icp1 icp0 iref vcp cp
vcp vcp 0 0.85

* FILTER
* The series R is the explicit resistor plus the multiplier's R_mult, from one
* copy in two .ac runs. In the first node A is driven and vcp follows it, so no
* signal flows in R and the real part at A is R_mult. In the second the follower's
* gain is zero, so the 1 F capacitor holds vcp, and the difference of the two
* admittances at A is the explicit R. A second copy of the filter in place of
* the zero gain doubled the cost of every transient time point.
xlpf1 vdd 0 vcp1 ib_lpf low low high low low low vctrl1 lpf
vhold1 hold1 0 0.85
lhold1 hold1 vcp1 1e6
ecopy1 copy1 0 xlpf1.a 0 1
ccopy1 copy1 vcp1 1
iac1 0 xlpf1.a dc 0 ac 1
vfix fix 0 0.85
lfix1 fix vctrl1 1e6

* BANDS
* Each set bit of band_mask runs that band, every band by default.
.param band_mask = 65535
.csparam band_mask = {band_mask}

* START
.ic v(p0)={vdd-0.1} v(n0)={vdd-0.6}

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The V2I also has a
* false operating point with no tuning current. Source stepping from these node
* sets finds the real one.
.option noopiter gminsteps=0
.nodeset v(xv2i.tune_src)=0.3 v(xv2i.sense)=1.1 v(xv2i.tune_top)=1.4
* Each analysis checks the V2I and, if it sits on a false point, runs once
* more with gmin stepping in place of source stepping, or the other way round.
* A second miss stops the run on an unknown vector.


* Sparse 1.3, not KLU: with KLU the first operating point's source stepping failed at tt and
* slow, and ngspice fell back to a transient operating point that had not ended after ten minutes.
.control
set num_threads=1
set srcmode = 1
save v(vdd) v(p3) v(n3) v(ib_v2i) v(xv2i.tune_src) v(xv2i.ibf) i(vcp) v(xlpf1.a)
op
let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
if bad gt 0
  if $srcmode eq 1
    option gminsteps=1
    set srcmode = 0
  else
    option gminsteps=0
    set srcmode = 1
  end
  op
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
  if bad gt 0
    print v2i_false_operating_point
  end
end
let vddv = v(vdd)
set vddv = $&vddv

* ICP TABLE, BAND TO CODE
* The plan's nominal gain is 150 uA x 4 kOhm x 0.31 /V.
setplot const
compose table values 4 4 4 4 4 5 5 5 5 5 6 6 6 6 5 5
let nominal = 150e-6*4000*0.31

* R AT 1 MHZ
ac lin 1 1meg 1meg
let rmult = real(v(xlpf1.a))
let gfollow = real(1/v(xlpf1.a))
set rmult = $&rmult
set gfollow = $&gfollow
destroy all
alter ecopy1 gain = 0
ac lin 1 1meg 1meg
let rexp = 1/(real(1/v(xlpf1.a)) - $gfollow)
let rtot = $rmult + rexp
set rexp = $&rexp
set rtot = $&rtot
destroy all
alter ecopy1 gain = 1

* The holding inductors are cut to 1 uH once R is read, because at 1 MH they make
* the transient's matrix too stiff for the short steps after the ring's kick (band 0
* at fast_hot stopped at 0.1 ps). Only the filter copy hangs on them.
alter lhold1 = 1e-6
alter lfix1 = 1e-6

* ICP AT CODE 7 AT THE PRESET
setplot const
alter vicp3 dc = 0
alter vicp2 dc = $vddv
alter vicp1 dc = $vddv
alter vicp0 dc = $vddv
op
let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
if bad gt 0
  if $srcmode eq 1
    option gminsteps=1
    set srcmode = 0
  else
    option gminsteps=0
    set srcmode = 1
  end
  op
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
  if bad gt 0
    print v2i_false_operating_point
  end
end
let icp7 = i(vcp)*1e6
set icp7 = $&icp7
destroy all

* BANDS RUN
* A mask with no band, or with bits above band 15, voids the run on an unknown vector.
setplot const
let mask = band_mask
if (mask lt 1) | (mask gt 65535) | (mask ne floor(mask))
  echo "band_mask = $&mask selects no band or a band above 15"
  let void = band_mask_out_of_range
end
let nrun = 0
set ran = ""
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let on = floor(mask/2^$b) - 2*floor(mask/2^($b+1))
  if on gt 0
    let nrun = nrun + 1
    set ran = "$ran $b"
  end
end
echo "bands run:$ran"

let kvco = vector(nrun)*0
let icp = vector(nrun)*0
let icp_low = vector(nrun)*0
let icp_top = vector(nrun)*0
let codes = vector(nrun)*0
let n = 0
let fprev = 0
let bprev = 0
set probe_stop = 50n
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let on = floor(mask/2^$b) - 2*floor(mask/2^($b+1))
  if on gt 0
    let bv = $b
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
    let cv = table[$b]
    let cbit3 = floor(cv/8)
    let cbit2 = floor((cv-8*cbit3)/4)
    let cbit1 = floor((cv-8*cbit3-4*cbit2)/2)
    let cbit0 = cv-8*cbit3-4*cbit2-2*cbit1
    let c3 = cbit3*$vddv
    let c2 = cbit2*$vddv
    let c1 = cbit1*$vddv
    let c0 = cbit0*$vddv
    alter vicp3 dc = $&c3
    alter vicp2 dc = $&c2
    alter vicp1 dc = $&c1
    alter vicp0 dc = $&c0

    * pump current at the table code: at the preset, the window's low end and vdd
    alter vset dc = 0.5
    op
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      op
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    let il = i(vcp)*1e6
    set il = $&il
    destroy all
    alter vset dc = $vddv
    op
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      op
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    let it = i(vcp)*1e6
    set it = $&it
    destroy all
    alter vset dc = 0.85
    op
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      op
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    let ip = i(vcp)*1e6
    set ip = $&ip
    destroy all

    * probe for the time step; the runs last 28 probe periods so that rise 25 comes
    * even when the start is slow and 0.825 V runs slower than the probe (it came
    * by 25.3 periods). Fifteen periods from rise 10 moved Kvco/f by at most 0.19 %
    * against thirty (band 8 at fast), in two thirds of the time.
    * The first band's probe lasts 50 ns. A later band's lasts 10.5 periods of the
    * band run before, taken 4 % faster a band (the band plan steps 5 to 11 %), and
    * runs again for 50 ns if that holds no eighth rise.
    if fprev gt 0
      let pstop = min(50e-9, 1e-10*ceil(10.5/(fprev*1.04^(bv - bprev))/1e-10))
      set probe_stop = $&pstop
    end
    tran 40p $probe_stop 0 40p
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      tran 40p $probe_stop 0 40p
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    let d = v(p3)-v(n3)
    let np = length(d)
    let rises = mean((d[0,np-2] lt 0)*(d[1,np-1] ge 0))*(np-1)
    if rises lt 9
      destroy all
      tran 40p 50n 0 40p
    end
    meas tran tp1 when v(p3)=v(n3) rise=3 > /dev/null
    meas tran tp2 when v(p3)=v(n3) rise=8 > /dev/null
    let fprobe = 5/(tp2-tp1)
    set fprobe = $&fprobe
    let tstep = 1/(50*fprobe)
    * The stop is rounded up to a whole 0.1 ns. At 46 periods exactly, band 0 at fast_hot
    * ended on a step of 5e-23 s, which ngspice reports as too small and signoff voids.
    let tstop = 1e-10*ceil(28/fprobe/1e-10)
    set tstep = $&tstep
    set tstop = $&tstop
    destroy all

    * gain at 0.85 V +- 25 mV, both runs at one time step
    alter vset dc = 0.825
    tran $tstep $tstop 0 $tstep
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      tran $tstep $tstop 0 $tstep
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    meas tran t1 when v(p3)=v(n3) rise=10 > /dev/null
    meas tran t2 when v(p3)=v(n3) rise=25 > /dev/null
    let fdown = 15/(t2-t1)
    set fdown = $&fdown
    destroy all
    alter vset dc = 0.875
    tran $tstep $tstop 0 $tstep
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
    if bad gt 0
      if $srcmode eq 1
        option gminsteps=1
        set srcmode = 0
      else
        option gminsteps=0
        set srcmode = 1
      end
      tran $tstep $tstop 0 $tstep
      let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_v2i))) gt 0.01)
      if bad gt 0
        print v2i_false_operating_point
      end
    end
    meas tran t1 when v(p3)=v(n3) rise=10 > /dev/null
    meas tran t2 when v(p3)=v(n3) rise=25 > /dev/null
    let fup = 15/(t2-t1)
    let kv = ln(fup/$fdown)/0.05
    set kv = $&kv
    destroy all
    alter vset dc = 0.85

    setplot const
    let fprev = $fprobe
    let bprev = bv
    let kvco[$&n] = $kv
    let icp[$&n] = $ip
    let icp_low[$&n] = $il
    let icp_top[$&n] = $it
    let codes[$&n] = table[$b]
    let n = n + 1
  end
end

* FIGURES
setplot const
let gain = icp*1e-6*$rtot*kvco
let ratio = gain/nominal
let r_ohm = $rtot
let rexp_ohm = $rexp
let rmult_ohm = $rmult
let icp_code7_ua = $icp7
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let icp_low_min_ua = vecmin(icp_low)
let icp_top_max_ua = vecmax(icp_top)
let bands_run = nrun
echo "band_mask = $&mask"
echo "bands_run = $&bands_run"
echo "r_ohm = $&r_ohm"
echo "rexp_ohm = $&rexp_ohm"
echo "rmult_ohm = $&rmult_ohm"
echo "icp_code7_ua = $&icp_code7_ua"
let n = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let on = floor(mask/2^$b) - 2*floor(mask/2^($b+1))
  if on gt 0
    let k = kvco[$&n]
    let ic = icp[$&n]
    let g = gain[$&n]
    let r = ratio[$&n]
    let c = codes[$&n]
    let il = icp_low[$&n]
    let n = n + 1
    if $b lt 10
      echo "code_b0{$b} = $&c"
      echo "kvco_b0{$b} = $&k"
      echo "icp_b0{$b}_ua = $&ic"
      echo "icp_low_b0{$b}_ua = $&il"
      echo "gain_b0{$b} = $&g"
      echo "ratio_b0{$b} = $&r"
    else
      echo "code_b{$b} = $&c"
      echo "kvco_b{$b} = $&k"
      echo "icp_b{$b}_ua = $&ic"
      echo "icp_low_b{$b}_ua = $&il"
      echo "gain_b{$b} = $&g"
      echo "ratio_b{$b} = $&r"
    end
  end
end
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "icp_low_min_ua = $&icp_low_min_ua"
echo "icp_top_max_ua = $&icp_top_max_ua"
.endc
.end
