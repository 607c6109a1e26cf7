pfd timing: overlap, pulse widths against phase offset, output alignment, late flag, enable

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vpor por 0 pwl(0 0 2n 0 2.1n {vdd})
ven ens 0 pwl(0 0 65n 0 65.1n {vdd})
* en comes from a flop of the logic on ref_clk, so it rises just after a reference edge
xen refl ens por 0 0 vdd vdd en sky130_fd_sc_hd__dfrtp_1

* CLOCKS, 50 OHM INTO A KIT BUFFER EACH
* fb edges at ref + offset, cycle by cycle (ns): 1, -1, 0, 0, 0, 0.1, -0.1, 1, -1, 0.03, -0.03, 3, 0, -3, 0, 1, 0, -1, 0, -5, -5, -5, -5, -5
vref refs 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref refs refr 50
xbref refr 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbs 0 pwl(0 0 6n 0 6.1n {vdd} 24n {vdd} 24.1n 0 44n 0 44.1n {vdd} 62n {vdd} 62.1n 0 85n 0
+ 85.1n {vdd} 103n {vdd} 103.1n 0 125n 0 125.1n {vdd} 143n {vdd} 143.1n 0 165n 0 165.1n {vdd}
+ 183n {vdd} 183.1n 0 205.1n 0 205.2n {vdd} 223.1n {vdd} 223.2n 0 244.9n 0 245n {vdd} 262.9n
+ {vdd} 263n 0 286n 0 286.1n {vdd} 304n {vdd} 304.1n 0 324n 0 324.1n {vdd} 342n {vdd} 342.1n 0
+ 365.03n 0 365.13n {vdd} 383.03n {vdd} 383.13n 0 404.97n 0 405.07n {vdd} 422.97n {vdd} 423.07n
+ 0 448n 0 448.1n {vdd} 466n {vdd} 466.1n 0 485n 0 485.1n {vdd} 503n {vdd} 503.1n 0 522n 0
+ 522.1n {vdd} 540n {vdd} 540.1n 0 565n 0 565.1n {vdd} 583n {vdd} 583.1n 0 606n 0 606.1n {vdd}
+ 624n {vdd} 624.1n 0 645n 0 645.1n {vdd} 663n {vdd} 663.1n 0 684n 0 684.1n {vdd} 702n {vdd}
+ 702.1n 0 725n 0 725.1n {vdd} 743n {vdd} 743.1n 0 760n 0 760.1n {vdd} 778n {vdd} 778.1n 0 800n
+ 0 800.1n {vdd} 818n {vdd} 818.1n 0 840n 0 840.1n {vdd} 858n {vdd} 858.1n 0 880n 0 880.1n {vdd}
+ 898n {vdd} 898.1n 0 920n 0 920.1n {vdd} 938n {vdd} 938.1n 0)
rfb fbs fbr 50
xbfb fbr 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* DETECTOR
xpfd vdd 0 ref fb en up upb dn dnb late pfd

* LOADS
* The pump is not built yet: its switch gates are taken as 15 fF on each output.
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
* the logic's flop for late, on its own ref_clk buffer
xbrefl refr 0 0 vdd vdd refl sky130_fd_sc_hd__buf_2
xlog refl late 0 0 vdd vdd lateq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 20p 927n
let h = v(vdd)[0]/2
* measures print to /dev/null, so only the echo lines at the end are figures

* NO PULSE WITH EN LOW
* The window ends just before the third reference edge, so it also holds the edge on which en rises.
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
meas tran wlead100u trig v(up) val=$&h rise=1 td=243.9n targ v(up) val=$&h fall=1 td=243.9n > /dev/null
meas tran wlead100d trig v(dn) val=$&h rise=1 td=243.9n targ v(dn) val=$&h fall=1 td=243.9n > /dev/null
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
meas tran wlead30u trig v(up) val=$&h rise=1 td=403.97n targ v(up) val=$&h fall=1 td=403.97n > /dev/null
meas tran wlead30d trig v(dn) val=$&h rise=1 td=403.97n targ v(dn) val=$&h fall=1 td=403.97n > /dev/null
let up_lead30_ps = wlead30u*1e12
let dn_lead30_ps = wlead30d*1e12

* LATE THRESHOLDS
* The lag at which up ends on the lag sample clock, from the 1 ns lag cycle; the lead side likewise.
meas tran t1r when v(ref)=$&h rise=1 td=284n > /dev/null
meas tran t1f when v(fb)=$&h rise=1 td=284n > /dev/null
meas tran t1c when v(xpfd.cku)=$&h fall=1 td=284n > /dev/null
meas tran t1u when v(up)=$&h fall=1 td=284n > /dev/null
let late_lag_threshold_ns = ((t1c - t1r) - (t1u - t1f))*1e9
meas tran t2r when v(ref)=$&h rise=1 td=323n > /dev/null
meas tran t2f when v(fb)=$&h rise=1 td=323n > /dev/null
meas tran t2c when v(xpfd.ckd)=$&h fall=1 td=323n > /dev/null
meas tran t2d when v(dn)=$&h fall=1 td=323n > /dev/null
let late_lead_threshold_ns = ((t2c - t2f) - (t2d - t2r))*1e9

* LATE AS THE LOGIC'S FLOP HOLDS IT AFTER THE NEXT REFERENCE EDGE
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

* WHEN LATE CHANGES, FROM THE REFERENCE EDGE
meas tran t3r when v(ref)=$&h rise=1 td=444n > /dev/null
meas tran t3l when v(late)=$&h rise=1 td=444n > /dev/null
let late_lag3_settle_ns = (t3l - t3r)*1e9
meas tran t4r when v(ref)=$&h rise=1 td=521n > /dev/null
meas tran t4l when v(late)=$&h rise=1 td=521n > /dev/null
let late_lead3_settle_ns = (t4l - t4r)*1e9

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
echo "late_lag_threshold_ns = $&late_lag_threshold_ns"
echo "late_lead_threshold_ns = $&late_lead_threshold_ns"
echo "late_lag3_settle_ns = $&late_lag3_settle_ns"
echo "late_lead3_settle_ns = $&late_lead3_settle_ns"
echo "en_low_up_max_mv = $&en_low_up_max_mv"
echo "en_low_dn_max_mv = $&en_low_dn_max_mv"
echo "en_first_up_ns = $&en_first_up_ns"
echo "en_release_ps = $&en_release_ps"
.endc
.end
