ring and v2i band plan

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


* The KLU solver gives the same solution as Sparse 1.3 in less time.
.options klu
.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = $&vddv
save v(p3) v(n3) i(vring)

* PROBE BAND 0 FOR THE FIRST TIME STEP
alter vset dc = 0.5
tran 40p 60n 0 40p
meas tran tp1 when v(p3)=v(n3) rise=5 > /dev/null
meas tran tp2 when v(p3)=v(n3) rise=8 > /dev/null
let fprobe = 3/(tp2-tp1)
set fprobe = $&fprobe
destroy all

setplot const
let flo = vector(16)*0
let fhi = vector(16)*0
let cmlo = 9
let cmhi = 0
let swmin = 9
let guess = $fprobe

* RUNS
* Each run steps at 1/50 of the period of a frequency 13 % above the guess, so the
* guess may be that much low. The guess is the probe, then the previous band's top
* times 0.88, then the band's bottom times 1.27; it has been up to 12 % high and up
* to 5 % low. The figures are read over the ten periods from rise 5. The ring's
* period is within 0.2 % of its final value from the fourth cycle on, and against
* rise 10 to 20 the bands moved by 0.01 to 0.05 % (tt, 200 steps a cycle).
* A run lasts 15.5 periods of a closer estimate less a margin. A band's bottom is
* estimated with the period a straight line in the band through the two bands below
* (within 4 %), and its top with the band below's ratio of top to bottom (within
* 0.6 %). A run that ends before rise 15 is run again 15 % longer on the same steps,
* and one with fewer than 50 steps a measured cycle voids the bench.
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vc 0.5 1.2
    setplot const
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
    alter vset dc = $vc
    let bprev = max(bv-1, 0)
    let bprev2 = max(bv-2, 0)
    if $vc gt 1
      let guess = flo[$b]*1.27
      if $b gt 0
        let expect = flo[$b]*fhi[bprev]/flo[bprev]
        let margin = 0.01
      else
        let expect = flo[0]*1.3
        let margin = 0.03
      end
    else
      if $b gt 0
        let guess = fhi[bprev]*0.88
      end
      let expect = guess
      let margin = 0.02
      if $b eq 1
        let expect = flo[0]*1.05
      end
      if $b gt 1
        let expect = 1/(2/flo[bprev] - 1/flo[bprev2])
      end
    end
    let tstep = 1/(guess*1.13*50)
    let tstop = 15.5/(expect*(1-margin))
    let runs = 0
    let done = 0
    while done eq 0
      tran $&tstep $&tstop
      let d = v(p3)-v(n3)
      let np = length(d)
      let rises = mean((d[0,np-2] lt 0)*(d[1,np-1] ge 0))*(np-1)
      set rises = $&rises
      if $rises ge 15
        meas tran t1 when v(p3)=v(n3) rise=5 > /dev/null
        meas tran t2 when v(p3)=v(n3) rise=15 > /dev/null
        meas tran vmax max v(p3) from=t1 to=t2 > /dev/null
        meas tran vmin min v(p3) from=t1 to=t2 > /dev/null
        let fr = 10/(t2-t1)
        let cm = (vmax+vmin)/2
        let sw = vmax-vmin
        set fr = $&fr
        set cm = $&cm
        set sw = $&sw
      end
      setplot const
      let runs = runs + 1
      if $rises ge 15
        let done = 1
      else
        if runs ge 4
          echo "band $b at $vc V: no rise 15 in four runs"
          let void = band_run_short
          let done = 1
        else
          let tstop = tstop*1.15
          destroy all
        end
      end
    end
    if tstep*$fr*50 gt 1
      echo "band $b at $vc V: fewer than 50 steps a cycle"
      let void = band_run_coarse
    end
    if $vc gt 1
      let fhi[$b] = $fr
    else
      let flo[$b] = $fr
    end
    if $cm lt cmlo
      let cmlo = $cm
    end
    if $cm gt cmhi
      let cmhi = $cm
    end
    if $sw lt swmin
      let swmin = $sw
    end
    destroy all
  end
end

* GAIN AT THE PRESET, POWER AND THE CLAMP
* The three runs of a band share one time step, so that the step does not
* enter the gain. The ring current follows vctrl alone, so the power of
* band 8 at the preset is that of every band there.
* These runs are read from rise 10 to 20 as before, because from rise 5 the gain
* moved by up to 0.4 % (slow). Their lengths take log f as a straight line in vctrl
* through the band's bottom and top for 0.8 V, and through the 0.8 V run for 0.85
* and 0.9 V. The clamp is taken 15 % above the top.
setplot const
let kv = vector(3)*0
let bandk = vector(3)
let bandk[0] = 0
let bandk[1] = 8
let bandk[2] = 15
let pwr = 0
let fclamp = 0
foreach k 0 1 2
  foreach vc 0.8 0.85 0.9 9
    setplot const
    let bv = bandk[$k]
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
    if $vc gt 5
      let vcv = $vddv
      let skip = bv lt 15
    else
      let vcv = $vc
      let skip = ($vc eq 0.85)*(bv ne 8)
    end
    if skip eq 0
      alter vset dc = $&vcv
      let idx = bv
      let slope = ln(fhi[idx]/flo[idx])/0.7
      let guess = flo[idx]*1.13
      if $vc gt 5
        let guess = fhi[idx]*1.12
        let expect = fhi[idx]*1.15
        let margin = 0.05
      else
        if $vc eq 0.8
          let expect = flo[idx]*exp(0.3*slope)
          let margin = 0.04
        else
          let expect = fdown*exp(($vc - 0.8)*slope)
          let margin = 0.02
        end
      end
      let tstep = 1/(guess*1.13*50)
      let tstop = 20.5/(expect*(1-margin))
      let runs = 0
      let done = 0
      while done eq 0
        tran $&tstep $&tstop
        let d = v(p3)-v(n3)
        let np = length(d)
        let rises = mean((d[0,np-2] lt 0)*(d[1,np-1] ge 0))*(np-1)
        set rises = $&rises
        if $rises ge 20
          meas tran t1 when v(p3)=v(n3) rise=10 > /dev/null
          meas tran t2 when v(p3)=v(n3) rise=20 > /dev/null
          meas tran iring avg i(vring) from=t1 to=t2 > /dev/null
          let fr = 10/(t2-t1)
          let pr = -iring*$vddv*1000
          set fr = $&fr
          set pr = $&pr
        end
        setplot const
        let runs = runs + 1
        if $rises ge 20
          let done = 1
        else
          if runs ge 4
            echo "band $&bv at $&vcv V: no rise 20 in four runs"
            let void = gain_run_short
            let done = 1
          else
            let tstop = tstop*1.15
            destroy all
          end
        end
      end
      if tstep*$fr*50 gt 1
        echo "band $&bv at $&vcv V: fewer than 50 steps a cycle"
        let void = gain_run_coarse
      end
      if $vc eq 0.8
        let fdown = $fr
      end
      if $vc eq 0.9
        let kv[$k] = ln($fr/fdown)/0.1
      end
      if $vc eq 0.85
        let pwr = $pr
      end
      if $vc gt 5
        let fclamp = $fr
      end
      destroy all
    end
  end
end

* FIGURES
setplot const
let ov = vector(15)
let ov = (fhi[0,14]-flo[1,15])/flo[1,15]*100
let overlap_pct = vecmin(ov)
let fmin_mhz = flo[0]/1e6
let fmax_mhz = fhi[15]/1e6
let kvco_b0 = kv[0]
let kvco_b8 = kv[1]
let kvco_b15 = kv[2]
let power_mw = pwr
let fclamp_mhz = fclamp/1e6
let cm_min_mv = cmlo*1000
let cm_max_mv = cmhi*1000
let swing_min_mv = swmin*1000
echo "kvco_b0 = $&kvco_b0"
echo "kvco_b8 = $&kvco_b8"
echo "kvco_b15 = $&kvco_b15"
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lo = flo[$b]/1e6
  let hi = fhi[$b]/1e6
  if $b lt 10
    echo "f_lo_b0{$b}_mhz = $&lo"
    echo "f_hi_b0{$b}_mhz = $&hi"
  else
    echo "f_lo_b{$b}_mhz = $&lo"
    echo "f_hi_b{$b}_mhz = $&hi"
  end
end
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap_pct"
echo "power_mw = $&power_mw"
echo "fclamp_mhz = $&fclamp_mhz"
echo "cm_min_mv = $&cm_min_mv"
echo "cm_max_mv = $&cm_max_mv"
echo "swing_min_mv = $&swing_min_mv"
.endc
.end
