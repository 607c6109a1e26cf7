pfd late threshold bench

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vpor por 0 pwl(0 0 2n 0 2.1n {vdd})
ven ens 0 pwl(0 0 65n 0 65.1n {vdd})
xen refl ens por 0 0 vdd vdd en sky130_fd_sc_hd__dfrtp_1

* CLOCKS, 50 OHM INTO A KIT BUFFER EACH
* fb is high for 1.3 ns, as the divider's output. After the release of en, fb leads ref
* by 1.4 to 2.8 ns in steps of 0.2 ns, then lags it by the same, one offset a cycle.
vref refs 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rref refs refr 50
xbref refr 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbs 0 pwl(0 0 6n 0 6.10n {vdd} 7.40n {vdd} 7.50n 0 44n 0 44.10n {vdd} 45.40n {vdd} 45.50n 0
+ 85n 0 85.10n {vdd} 86.40n {vdd} 86.50n 0 125n 0 125.10n {vdd} 126.40n {vdd} 126.50n 0
+ 163.60n 0 163.70n {vdd} 165n {vdd} 165.10n 0 203.40n 0 203.50n {vdd} 204.80n {vdd} 204.90n 0
+ 243.20n 0 243.30n {vdd} 244.60n {vdd} 244.70n 0 283n 0 283.10n {vdd} 284.40n {vdd} 284.50n 0
+ 322.80n 0 322.90n {vdd} 324.20n {vdd} 324.30n 0 362.60n 0 362.70n {vdd} 364n {vdd} 364.10n 0
+ 402.40n 0 402.50n {vdd} 403.80n {vdd} 403.90n 0 442.20n 0 442.30n {vdd} 443.60n {vdd}
+ 443.70n 0 486.40n 0 486.50n {vdd} 487.80n {vdd} 487.90n 0 526.60n 0 526.70n {vdd} 528n {vdd}
+ 528.10n 0 566.80n 0 566.90n {vdd} 568.20n {vdd} 568.30n 0 607n 0 607.10n {vdd} 608.40n {vdd}
+ 608.50n 0 647.20n 0 647.30n {vdd} 648.60n {vdd} 648.70n 0 687.40n 0 687.50n {vdd}
+ 688.80n {vdd} 688.90n 0 727.60n 0 727.70n {vdd} 729n {vdd} 729.10n 0 767.80n 0 767.90n {vdd}
+ 769.20n {vdd} 769.30n 0 805.50n 0 805.60n {vdd} 806.90n {vdd} 807n 0)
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

.control
set num_threads=1
tran 20p 807n
let h = v(vdd)[0]/2

* LATE AS THE LOGIC FLOP HOLDS IT AFTER THE NEXT REFERENCE EDGE
meas tran b0 find v(lateq) at=206.5n > /dev/null
meas tran b1 find v(lateq) at=246.5n > /dev/null
meas tran b2 find v(lateq) at=286.5n > /dev/null
meas tran b3 find v(lateq) at=326.5n > /dev/null
meas tran b4 find v(lateq) at=366.5n > /dev/null
meas tran b5 find v(lateq) at=406.5n > /dev/null
meas tran b6 find v(lateq) at=446.5n > /dev/null
meas tran b7 find v(lateq) at=486.5n > /dev/null
meas tran a0 find v(lateq) at=526.5n > /dev/null
meas tran a1 find v(lateq) at=566.5n > /dev/null
meas tran a2 find v(lateq) at=606.5n > /dev/null
meas tran a3 find v(lateq) at=646.5n > /dev/null
meas tran a4 find v(lateq) at=686.5n > /dev/null
meas tran a5 find v(lateq) at=726.5n > /dev/null
meas tran a6 find v(lateq) at=766.5n > /dev/null
meas tran a7 find v(lateq) at=806.5n > /dev/null

* THRESHOLDS FROM THE NUMBER OF CYCLES NOT FLAGGED
* Each threshold is the midpoint between the last offset not flagged and the first flagged,
* which assumes one step along the sweep. A threshold outside the sweep prints as 1.3 or 2.9.
let late_lag_threshold_ns = 1.3 + 0.2*((a0 lt h) + (a1 lt h) + (a2 lt h) + (a3 lt h) + (a4 lt h) + (a5 lt h) + (a6 lt h) + (a7 lt h))
let late_lead_threshold_ns = 1.3 + 0.2*((b0 lt h) + (b1 lt h) + (b2 lt h) + (b3 lt h) + (b4 lt h) + (b5 lt h) + (b6 lt h) + (b7 lt h))
let late_lag_steps = ((a0 gt h) ne (a1 gt h)) + ((a1 gt h) ne (a2 gt h)) + ((a2 gt h) ne (a3 gt h)) + ((a3 gt h) ne (a4 gt h)) + ((a4 gt h) ne (a5 gt h)) + ((a5 gt h) ne (a6 gt h)) + ((a6 gt h) ne (a7 gt h))
let late_lead_steps = ((b0 gt h) ne (b1 gt h)) + ((b1 gt h) ne (b2 gt h)) + ((b2 gt h) ne (b3 gt h)) + ((b3 gt h) ne (b4 gt h)) + ((b4 gt h) ne (b5 gt h)) + ((b5 gt h) ne (b6 gt h)) + ((b6 gt h) ne (b7 gt h))

echo "late_lag_threshold_ns = $&late_lag_threshold_ns"
echo "late_lead_threshold_ns = $&late_lead_threshold_ns"
echo "late_lag_steps = $&late_lag_steps"
echo "late_lead_steps = $&late_lead_steps"
.endc
.end
