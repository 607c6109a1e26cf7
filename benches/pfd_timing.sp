pfd timing bench

* SUPPLY AND ENABLE
* en comes from a flop of the logic on ref_clk, so it rises just after a reference edge.
vdd vdd 0 {vdd}
vpor por 0 pwl(0 0 2n 0 2.1n {vdd})
ven ens 0 pwl(0 0 65n 0 65.1n {vdd})
xen refl ens por 0 0 vdd vdd en sky130_fd_sc_hd__dfrtp_1

* CLOCKS, 50 OHM INTO A KIT BUFFER EACH
* fb is high for 1.3 ns, one VCO period at the top of the range, as the divider's output.
* A width of 1.33 ns stopped ngspice at 105 ns with timestep too small under tran 20p.
* fb edges sit at ref plus, cycle by cycle (ns): 1, -1, 0, 0, 0, 0.1, -0.1, 1, -1, 0.03, -0.03,
* 3, 0.5, -3, 0, 1, 0.5, -1, 0, then -5 five times. The 0.5 ns lags keep the lag sample until
* the logic flop has taken it.
vref refs 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref refs refr 50
xbref refr 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbs 0 pwl(0 0 6n 0 6.1n {vdd} 7.4n {vdd} 7.5n 0 44n 0 44.1n {vdd} 45.4n {vdd} 45.5n 0 85n 0
+ 85.1n {vdd} 86.4n {vdd} 86.5n 0 125n 0 125.1n {vdd} 126.4n {vdd} 126.5n 0 165n 0 165.1n {vdd}
+ 166.4n {vdd} 166.5n 0 205.1n 0 205.2n {vdd} 206.5n {vdd} 206.6n 0 244.9n 0 245n {vdd}
+ 246.3n {vdd} 246.4n 0 286n 0 286.1n {vdd} 287.4n {vdd} 287.5n 0 324n 0 324.1n {vdd}
+ 325.4n {vdd} 325.5n 0 365.03n 0 365.13n {vdd} 366.43n {vdd} 366.53n 0 404.97n 0 405.07n {vdd}
+ 406.37n {vdd} 406.47n 0 448n 0 448.1n {vdd} 449.4n {vdd} 449.5n 0 485.5n 0 485.6n {vdd}
+ 486.9n {vdd} 487n 0 522n 0 522.1n {vdd} 523.4n {vdd} 523.5n 0 565n 0 565.1n {vdd}
+ 566.4n {vdd} 566.5n 0 606n 0 606.1n {vdd} 607.4n {vdd} 607.5n 0 645.5n 0 645.6n {vdd}
+ 646.9n {vdd} 647n 0 684n 0 684.1n {vdd} 685.4n {vdd} 685.5n 0 725n 0 725.1n {vdd}
+ 726.4n {vdd} 726.5n 0 760n 0 760.1n {vdd} 761.4n {vdd} 761.5n 0 800n 0 800.1n {vdd}
+ 801.4n {vdd} 801.5n 0 840n 0 840.1n {vdd} 841.4n {vdd} 841.5n 0 880n 0 880.1n {vdd}
+ 881.4n {vdd} 881.5n 0 920n 0 920.1n {vdd} 921.4n {vdd} 921.5n 0)
rfb fbs fbr 50
xbfb fbr 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* DETECTOR
xpfd vdd 0 ref fb en up upb dn dnb late pfd

* PUMP AS LOAD
iib vdd ib 10u
vcp vcp 0 0.85
xcp vdd 0 up upb dn dnb 0 vdd 0 0 ib vcp cp

* LOGIC FLOP FOR LATE
xbrefl refr 0 0 vdd vdd refl sky130_fd_sc_hd__buf_2
xlog refl late 0 0 vdd vdd lateq sky130_fd_sc_hd__dfxtp_1


* The KLU solver gives the same solution as Sparse 1.3 in less time.
.options klu

* The edges set the steps through trtol = 1, and between them the step may grow to
* 300 ps. Against a run held at 5 ps this kept every width and skew within 3.3 ps
* (20 ps steps with the default trtol: within 2.9 ps), in a sixth of the time points.
.options trtol=1
.control
set num_threads=1
save v(vdd) v(ref) v(en) v(up) v(dn) v(upb) v(dnb) v(late) v(lateq) v(xpfd.rstb)
tran 20p 927n 0 300p
let h = v(vdd)[0]/2
* measures print to /dev/null, so only the echo lines at the end are figures

* NO PULSE WITH EN LOW
* The window ends just before the first compared edge at 125 ns, so it holds the edge on which en rises.
meas tran upmax max v(up) from=0 to=124n > /dev/null
meas tran dnmax max v(dn) from=0 to=124n > /dev/null
let en_low_up_max_mv = upmax*1e3
let en_low_dn_max_mv = dnmax*1e3
meas tran upfirst when v(up)=$&h rise=1 > /dev/null
let en_first_up_ns = (upfirst - 125n)*1e9
meas tran ent when v(en)=$&h rise=1 > /dev/null
meas tran rstbt when v(xpfd.rstb)=$&h rise=1 > /dev/null
let en_release_ps = (rstbt - ent)*1e12

* OVERLAP AND ALIGNMENT AT ZERO PHASE ERROR
meas tran upr when v(up)=$&h rise=1 td=164n > /dev/null
meas tran upf when v(up)=$&h fall=1 td=164n > /dev/null
meas tran dnr when v(dn)=$&h rise=1 td=164n > /dev/null
meas tran dnf when v(dn)=$&h fall=1 td=164n > /dev/null
meas tran upbf when v(upb)=$&h fall=1 td=164n > /dev/null
meas tran upbr when v(upb)=$&h rise=1 td=164n > /dev/null
meas tran dnbf when v(dnb)=$&h fall=1 td=164n > /dev/null
meas tran dnbr when v(dnb)=$&h rise=1 td=164n > /dev/null
let reset_ps = (min(upf, dnf) - max(upr, dnr))*1e12
let up_0_ps = (upf - upr)*1e12
let dn_0_ps = (dnf - dnr)*1e12
let skew_up_rise_ps = (upbf - upr)*1e12
let skew_up_fall_ps = (upbr - upf)*1e12
let skew_dn_rise_ps = (dnbf - dnr)*1e12
let skew_dn_fall_ps = (dnbr - dnf)*1e12

* PULSE WIDTHS AGAINST PHASE OFFSET
meas tran wlag100u trig v(up) val=$&h rise=1 td=204n targ v(up) val=$&h fall=1 td=204n > /dev/null
meas tran wlag100d trig v(dn) val=$&h rise=1 td=204n targ v(dn) val=$&h fall=1 td=204n > /dev/null
let up_lag100_ps = wlag100u*1e12
let dn_lag100_ps = wlag100d*1e12
meas tran wlead100u trig v(up) val=$&h rise=1 td=243.5n targ v(up) val=$&h fall=1 td=243.5n > /dev/null
meas tran wlead100d trig v(dn) val=$&h rise=1 td=243.5n targ v(dn) val=$&h fall=1 td=243.5n > /dev/null
let up_lead100_ps = wlead100u*1e12
let dn_lead100_ps = wlead100d*1e12
meas tran wlag1000u trig v(up) val=$&h rise=1 td=284n targ v(up) val=$&h fall=1 td=284n > /dev/null
meas tran wlag1000d trig v(dn) val=$&h rise=1 td=284n targ v(dn) val=$&h fall=1 td=284n > /dev/null
let up_lag1000_ps = wlag1000u*1e12
let dn_lag1000_ps = wlag1000d*1e12
meas tran wlead1000u trig v(up) val=$&h rise=1 td=323n targ v(up) val=$&h fall=1 td=323n > /dev/null
meas tran wlead1000d trig v(dn) val=$&h rise=1 td=323n targ v(dn) val=$&h fall=1 td=323n > /dev/null
let up_lead1000_ps = wlead1000u*1e12
let dn_lead1000_ps = wlead1000d*1e12
meas tran wlag30u trig v(up) val=$&h rise=1 td=364n targ v(up) val=$&h fall=1 td=364n > /dev/null
meas tran wlag30d trig v(dn) val=$&h rise=1 td=364n targ v(dn) val=$&h fall=1 td=364n > /dev/null
let up_lag30_ps = wlag30u*1e12
let dn_lag30_ps = wlag30d*1e12
meas tran wlead30u trig v(up) val=$&h rise=1 td=403.5n targ v(up) val=$&h fall=1 td=403.5n > /dev/null
meas tran wlead30d trig v(dn) val=$&h rise=1 td=403.5n targ v(dn) val=$&h fall=1 td=403.5n > /dev/null
let up_lead30_ps = wlead30u*1e12
let dn_lead30_ps = wlead30d*1e12

* LATE AS THE LOGIC FLOP HOLDS IT AFTER THE NEXT REFERENCE EDGE
meas tran q1 find v(lateq) at=486.5n > /dev/null
meas tran q2 find v(lateq) at=566.5n > /dev/null
meas tran q3 find v(lateq) at=646.5n > /dev/null
meas tran q4 find v(lateq) at=726.5n > /dev/null
meas tran q5 find v(lateq) at=806.5n > /dev/null
meas tran q6 find v(lateq) at=846.5n > /dev/null
meas tran q7 find v(lateq) at=886.5n > /dev/null
meas tran q8 find v(lateq) at=926.5n > /dev/null
let late_lag3 = q1 gt h
let late_lead3 = q2 gt h
let late_lag1 = q3 gt h
let late_lead1 = q4 gt h
let late_lead5 = (q5 gt h) and (q6 gt h) and (q7 gt h) and (q8 gt h)

* WHEN LATE RISES, FROM THE REFERENCE EDGE
meas tran t3r when v(ref)=$&h rise=1 td=444n > /dev/null
meas tran t3l when v(late)=$&h rise=1 td=444n > /dev/null
let late_lag3_rise_ns = (t3l - t3r)*1e9
meas tran t4r when v(ref)=$&h rise=1 td=521n > /dev/null
meas tran t4l when v(late)=$&h rise=1 td=521n > /dev/null
let late_lead3_rise_ns = (t4l - t4r)*1e9

echo "reset_ps = $&reset_ps"
echo "up_0_ps = $&up_0_ps"
echo "dn_0_ps = $&dn_0_ps"
echo "up_lag30_ps = $&up_lag30_ps"
echo "dn_lag30_ps = $&dn_lag30_ps"
echo "up_lead30_ps = $&up_lead30_ps"
echo "dn_lead30_ps = $&dn_lead30_ps"
echo "up_lag100_ps = $&up_lag100_ps"
echo "dn_lag100_ps = $&dn_lag100_ps"
echo "up_lead100_ps = $&up_lead100_ps"
echo "dn_lead100_ps = $&dn_lead100_ps"
echo "up_lag1000_ps = $&up_lag1000_ps"
echo "dn_lag1000_ps = $&dn_lag1000_ps"
echo "up_lead1000_ps = $&up_lead1000_ps"
echo "dn_lead1000_ps = $&dn_lead1000_ps"
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "late_lag3 = $&late_lag3"
echo "late_lead3 = $&late_lead3"
echo "late_lag1 = $&late_lag1"
echo "late_lead1 = $&late_lead1"
echo "late_lead5 = $&late_lead5"
echo "late_lag3_rise_ns = $&late_lag3_rise_ns"
echo "late_lead3_rise_ns = $&late_lead3_rise_ns"
echo "en_low_up_max_mv = $&en_low_up_max_mv"
echo "en_low_dn_max_mv = $&en_low_dn_max_mv"
echo "en_first_up_ns = $&en_first_up_ns"
echo "en_release_ps = $&en_release_ps"
.endc
.end
