charge pump up and down currents over vcp

.param code=7
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY, BIAS AND STATIC LEVELS
vsupply vdd 0 {vdd}
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_up ib_dn bias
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

* PUMP REFERENCES FROM THE V2I AT THE PRESET
* vctrl comes through the filter's output resistance, and the ring's tail
* mirror input (W 320 L 1 diode) stands in for the ring. Each pump has its own
* V2I, fed from one of the bias's two alike outputs.
vset vset 0 0.85
rset vset vctrl 6k
xv2i_up vdd 0 vctrl ib_up low itail_up iref_up v2i
xring_up itail_up itail_up 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1
xv2i_dn vdd 0 vctrl ib_dn low itail_dn iref_dn v2i
xring_dn itail_dn itail_dn 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1

* UP ALONE AND DN ALONE, OUTPUT RAMPED OVER THE COMPLIANCE RANGE
xcp_up vdd 0 high low low high icp3 icp2 icp1 icp0 iref_up vcp_up cp
xcp_dn vdd 0 low high high low icp3 icp2 icp1 icp0 iref_dn vcp_dn cp
vramp ramp 0 pwl(0 0.45 0.5u 0.45 4.5u {vdd-0.45} 4.6u {vdd-0.45})
vm_up vcp_up ramp 0
vm_dn ramp vcp_dn 0

* The V2I has two false operating points: with tune_src at tens of volts,
* where the xhigh_po body's voltage coefficient turns it negative, and with no
* tuning current. Source stepping from these node sets finds the real one.
.option noopiter gminsteps=0
.nodeset v(xv2i_up.tune_src)=0.3 v(xv2i_up.sense)=1.1 v(xv2i_up.tune_top)=1.4 v(xv2i_dn.tune_src)=0.3 v(xv2i_dn.sense)=1.1 v(xv2i_dn.tune_top)=1.4
* Each analysis checks the V2I and, if it sits on a false point, runs once
* more with gmin stepping in place of source stepping, or the other way round.
* A second miss stops the run on an unknown vector.

.control
set num_threads=1
set srcmode = 1
foreach c 4 7 15
  alterparam code=$c
  reset
  tran 2n 4.6u 0 5n
  let bad = (vecmin(v(xv2i_up.tune_src)) lt 0.05) + (vecmax(v(xv2i_up.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_up.ibf) - v(ib_up))) gt 0.01) + (vecmin(v(xv2i_dn.tune_src)) lt 0.05) + (vecmax(v(xv2i_dn.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_dn.ibf) - v(ib_dn))) gt 0.01)
  if bad gt 0
    if $srcmode eq 1
      option gminsteps=1
      set srcmode = 0
    else
      option gminsteps=0
      set srcmode = 1
    end
    tran 2n 4.6u 0 5n
    let bad = (vecmin(v(xv2i_up.tune_src)) lt 0.05) + (vecmax(v(xv2i_up.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_up.ibf) - v(ib_up))) gt 0.01) + (vecmin(v(xv2i_dn.tune_src)) lt 0.05) + (vecmax(v(xv2i_dn.tune_src)) gt 1.2) + (vecmax(abs(v(xv2i_dn.ibf) - v(ib_dn))) gt 0.01)
    if bad gt 0
      print v2i_false_operating_point
    end
  end
  let i_up = i(vm_up)*1e6
  let i_dn = i(vm_dn)*1e6
  let v_out = v(ramp)
  let last = length(time) - 1

  * mismatch over 0.5 to 1.2 V
  let window = (v_out ge 0.5) * (v_out le 1.2) * (time ge 0.5u)
  let mismatch = window*abs(i_up - i_dn)/(0.5*(i_up + i_dn))*100
  let worst = vecmax(mismatch)
  set mismatch_$c = $&worst

  * currents at 0.85 V
  let mid = (abs(v_out - 0.85) le 5m) * (time ge 0.5u)
  let up_mid = mean(i_up*mid)/mean(mid)
  let dn_mid = mean(i_dn*mid)/mean(mid)
  set up_$c = $&up_mid
  set dn_$c = $&dn_mid

  * change at the ends of the compliance range
  let low = (time ge 0.45u) * (time le 0.5u)
  let up_low = mean(i_up*low)/mean(low)
  let dn_low = mean(i_dn*low)/mean(low)
  let droop = max(max(abs(up_low/up_mid - 1), abs(dn_low/dn_mid - 1)), max(abs(i_up[last]/up_mid - 1), abs(i_dn[last]/dn_mid - 1)))*100
  set droop_$c = $&droop
end
echo "mismatch_icp4_pct = $mismatch_4"
echo "mismatch_icp7_pct = $mismatch_7"
echo "mismatch_icp15_pct = $mismatch_15"
let worst = max($mismatch_4, $mismatch_7)
echo "mismatch_pct = $&worst"
echo "up_ua = $up_7"
echo "dn_ua = $dn_7"
echo "up_icp4_ua = $up_4"
echo "dn_icp4_ua = $dn_4"
echo "up_icp15_ua = $up_15"
echo "dn_icp15_ua = $dn_15"
let worst = max($droop_4, $droop_7)
echo "compliance_pct = $&worst"
echo "compliance_icp15_pct = $droop_15"
.endc
.end
