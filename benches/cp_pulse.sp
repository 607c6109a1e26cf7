charge pump charge per reference cycle in lock

.param code=4 vhold=0.85
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param tref=40n width=300p edge=60p

* SUPPLIES, BIAS AND STATIC LEVELS
vsupply vdd 0 {vdd}
vsupply_cp vdd_cp 0 {vdd}
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_main ib_ref ib_spare bias
xd_spare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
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

* DETECTOR STAND-IN, 300 PS OVERLAP EVERY CYCLE
vup_in up_in 0 pulse({vdd} 0 10n {edge} {edge} {width} {tref})
vupb_in upb_in 0 pulse(0 {vdd} 10n {edge} {edge} {width} {tref})
vdn_in dn_in 0 pulse({vdd} 0 10n {edge} {edge} {width} {tref})
vdnb_in dnb_in 0 pulse(0 {vdd} 10n {edge} {edge} {width} {tref})
xinv_up up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xinv_upb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xinv_dn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xinv_dnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* PUMP INTO THE FILTER STAND-IN
xcp vdd_cp 0 up upb dn dnb icp3 icp2 icp1 icp0 ib_main vcp cp
vm vcp load 0
c2 load 0 6p
r1 load hold 4k
c1 hold 0 1n
rhold hold set 10meg
vset set 0 {vhold}

* SECOND PUMP WITH UP HELD ON, FOR ICP
xcp_ref vdd 0 high low low high icp3 icp2 icp1 icp0 ib_ref vcp_ref cp
vref vcp_ref 0 {vhold}

.control
set num_threads=1

* LOWEST TABLE CODE AT THREE OUTPUT VOLTAGES
foreach v 0.5 0.85 1.2
  alterparam vhold=$v
  reset
  tran 5p 170n 0 50p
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
let q = integ(i(vm))
let first = (time ge 48n) * (time le 52n)
let last = (time ge 168n) * (time le 170n)
let icp = i(vref)
let offset = (mean(q*last)/mean(last) - mean(q*first)/mean(first))/3/icp[length(icp) - 1]*1e12
let energy = integ(-i(vsupply_cp)*v(vdd_cp))
let supply_uw = (mean(energy*last)/mean(last) - mean(energy*first)/mean(first))/120n*1e6
set offset_15 = $&offset
set power_15 = $&supply_uw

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
.endc
.end
