charge pump charge per reference cycle in lock, and single-sided pulses at the largest current

.param code=4 vhold=0.85 vcontrol=0.85
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param tref=40n width=300p edge=60p dnon=1 tstart=10n

* SUPPLIES, BIAS AND STATIC LEVELS
vsupply vdd 0 {vdd}
vsupply_cp vdd_cp 0 {vdd}
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_main ib_ref bias
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
vbit3 bit3_in 0 {bit3*vdd}
vbit2 bit2_in 0 {bit2*vdd}
vbit1 bit1_in 0 {bit1*vdd}
vbit0 bit0_in 0 {bit0*vdd}
xbuf3 bit3_in 0 0 vdd vdd icp3 sky130_fd_sc_hd__buf_1
xbuf2 bit2_in 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
xbuf1 bit1_in 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
xbuf0 bit0_in 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1

* PUMP REFERENCE FROM THE V2I
* vctrl comes through the filter's output resistance, and the ring's tail
* mirror input (W 320 L 1 diode) stands in for the ring. The second V2I feeds the
* reference pump from the bias's other output, a copy alike to the first.
vset vset 0 {vcontrol}
rset vset vctrl 6k
xv2i vdd 0 vctrl ib_main low itail iref_main v2i
xring_in itail itail 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1
xv2i_ref vdd 0 vctrl ib_ref low itail_ref iref_ref v2i
xring_ref itail_ref itail_ref 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1

* DETECTOR STAND-IN
* In lock both pulses are 300 ps wide every cycle. With dnon = 0 the dn input
* stays low, and a long tref leaves one up pulse in the run.
vup_in up_in 0 pulse({vdd} 0 {tstart} {edge} {edge} {width} {tref})
vupb_in upb_in 0 pulse(0 {vdd} {tstart} {edge} {edge} {width} {tref})
vdn_in dn_in 0 pulse({vdd} {vdd*(1-dnon)} {tstart} {edge} {edge} {width} {tref})
vdnb_in dnb_in 0 pulse(0 {vdd*dnon} {tstart} {edge} {edge} {width} {tref})
xinv_up up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xinv_upb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xinv_dn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xinv_dnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* PUMP INTO THE FILTER STAND-IN
xcp vdd_cp 0 up upb dn dnb icp3 icp2 icp1 icp0 iref_main vcp cp
vm vcp load 0
c2 load 0 6p
r1 load hold 4k
c1 hold 0 1n
rhold hold set 10meg
vset_hold set 0 {vhold}

* SECOND PUMP WITH UP HELD ON, FOR ICP
xcp_ref vdd 0 high low low high icp3 icp2 icp1 icp0 iref_ref vcp_ref cp
vref vcp_ref 0 {vhold}

* The V2I has two false operating points: with tune_src at tens of volts,
* where the xhigh_po body's voltage coefficient turns it negative, and with no
* tuning current. Source stepping from these node sets finds the real one.
.option noopiter gminsteps=0
.nodeset v(xv2i.tune_src)=0.3 v(xv2i.sense)=1.1 v(xv2i.tune_top)=1.4 v(xv2i_ref.tune_src)=0.3 v(xv2i_ref.sense)=1.1 v(xv2i_ref.tune_top)=1.4
* Each analysis checks the V2I and, if it sits on a false point, runs once
* more with gmin stepping in place of source stepping, or the other way round.
* A second miss stops the run on an unknown vector.

.control
set num_threads=1
set srcmode = 1

* LOWEST TABLE CODE AT THREE OUTPUT VOLTAGES
foreach v 0.5 0.85 1.2
  alterparam vhold=$v
  reset
  tran 5p 170n 0 50p
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
  if bad gt 0
    if $srcmode eq 1
      option gminsteps=1
      set srcmode = 0
    else
      option gminsteps=0
      set srcmode = 1
    end
    tran 5p 170n 0 50p
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
    if bad gt 0
      print v2i_false_operating_point
    end
  end
  let q = integ(i(vm))
  let first = (time ge 48n) * (time le 52n)
  let last = (time ge 168n) * (time le 170n)
  let charge = mean(q*last)/mean(last) - mean(q*first)/mean(first)
  let icp = i(vref)
  let icp_end = icp[length(icp) - 1]
  let offset = charge/3/icp_end*1e12
  set offset_$v = $&offset
  let energy = integ(-i(vsupply_cp)*v(vdd_cp))
  let supply_uw = (mean(energy*last)/mean(last) - mean(energy*first)/mean(first))/120n*1e6
  set power_$v = $&supply_uw
end

* HIGHEST CODE AT MID RANGE
alterparam code=15
alterparam vhold=0.85
reset
tran 5p 170n 0 50p
let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
if bad gt 0
  if $srcmode eq 1
    option gminsteps=1
    set srcmode = 0
  else
    option gminsteps=0
    set srcmode = 1
  end
  tran 5p 170n 0 50p
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
  if bad gt 0
    print v2i_false_operating_point
  end
end
let q = integ(i(vm))
let first = (time ge 48n) * (time le 52n)
let last = (time ge 168n) * (time le 170n)
let icp = i(vref)
let offset = (mean(q*last)/mean(last) - mean(q*first)/mean(first))/3/icp[length(icp) - 1]*1e12
let energy = integ(-i(vsupply_cp)*v(vdd_cp))
let supply_uw = (mean(energy*last)/mean(last) - mean(energy*first)/mean(first))/120n*1e6
set offset_15 = $&offset
set power_15 = $&supply_uw

* FOLLOWER SINK AT THE LOWEST AND HIGHEST IREF
* The dump follower sinks exactly its bias and sources more, so its bias at
* the window's low end is the least it can carry either way.
alterparam vcontrol=0.5
reset
op
let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
if bad gt 0
  if $srcmode eq 1
    option gminsteps=1
    set srcmode = 0
  else
    option gminsteps=0
    set srcmode = 1
  end
  op
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
  if bad gt 0
    print v2i_false_operating_point
  end
end
let sink_low = @m.xcp.xmsk.msky130_fd_pr__nfet_01v8[id]*1e6
set sink_low = $&sink_low
let vddv = v(vdd)
set vddv = $&vddv
alterparam vcontrol=$vddv
reset
op
let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
if bad gt 0
  if $srcmode eq 1
    option gminsteps=1
    set srcmode = 0
  else
    option gminsteps=0
    set srcmode = 1
  end
  op
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
  if bad gt 0
    print v2i_false_operating_point
  end
end
let sink_top = @m.xcp.xmsk.msky130_fd_pr__nfet_01v8[id]*1e6
set sink_top = $&sink_top

* SINGLE-SIDED UP PULSES AT THE LARGEST CURRENT
* Code 6, the highest of the Icp table, with the V2I at vctrl = vdd where its
* tuning current stops growing, is the largest Icp the loop can ask for.
* Three up pulses of 2 ns, then three of 10 ns, one a reference cycle as in
* acquisition, with dn held low. A dump that has not recovered by the next
* pulse shows in the charge, which is taken from 5 ns before the first pulse to
* 35 ns after the last and compared with three times Icp times the width. Each
* 10 ns pulse lifts vcp by about 0.6 V on C2, so the train starts at 0.5 V and
* stays inside the pump's compliance.
alterparam code=6
alterparam vcontrol=$vddv
alterparam vhold=0.5
alterparam dnon=0
alterparam tref=40n
foreach w 2n 10n
  alterparam width=$w
  reset
  tran 5p 125n 0 50p
  let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
  if bad gt 0
    if $srcmode eq 1
      option gminsteps=1
      set srcmode = 0
    else
      option gminsteps=0
      set srcmode = 1
    end
    tran 5p 125n 0 50p
    let bad = (vecmin(v(xv2i.tune_src)) lt 0.05) + (vecmax(v(xv2i.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i.ibf) - v(ib_main))) gt 0.01) + (vecmin(v(xv2i_ref.tune_src)) lt 0.05) + (vecmax(v(xv2i_ref.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_ref.ibf) - v(ib_ref))) gt 0.01)
    if bad gt 0
      print v2i_false_operating_point
    end
  end
  let q = integ(i(vm))
  let before = (time ge 4n) * (time le 5n)
  let after = (time ge 124n) * (time le 125n)
  let charge = mean(q*after)/mean(after) - mean(q*before)/mean(before)
  let icp = i(vref)
  let icp_end = icp[length(icp) - 1]
  let err = (charge/(3*icp_end*$w) - 1)*100
  let icp_ua = icp_end*1e6
  set qerr_$w = $&err
  set icp_max = $&icp_ua
  let lagv = v(vcp) - v(xcp.dump)
  meas tran lag_max max lagv from=5n to=125n > /dev/null
  meas tran lag_min min lagv from=5n to=125n > /dev/null
  meas tran vcp_top max v(vcp) from=5n to=125n > /dev/null
  let lag = max(abs(lag_max), abs(lag_min))*1e3
  let top = vcp_top*1e3
  set lag_$w = $&lag
  set top_$w = $&top
end

echo "offset_vcp050_ps = $offset_0.5"
echo "offset_vcp085_ps = $offset_0.85"
echo "offset_vcp120_ps = $offset_1.2"
let low = $offset_0.5
let mid = $offset_0.85
let high = $offset_1.2
let worst = low
if abs(mid) gt abs(worst)
  let worst = mid
end
if abs(high) gt abs(worst)
  let worst = high
end
echo "offset_ps = $&worst"
echo "power_uw = $power_0.85"
echo "offset_icp15_ps = $offset_15"
echo "power_icp15_uw = $power_15"
echo "icp_max_ua = $icp_max"
echo "follower_sink_low_ua = $sink_low"
echo "follower_sink_top_ua = $sink_top"
echo "qerr_2ns_pct = $qerr_2n"
echo "qerr_10ns_pct = $qerr_10n"
echo "dump_lag_2ns_mv = $lag_2n"
echo "dump_lag_10ns_mv = $lag_10n"
echo "vcp_top_10ns_mv = $top_10n"
.endc
.end
