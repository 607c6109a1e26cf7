bias start-up from a supply ramp and from en

* SUPPLY AND ENABLE
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
ven_in en_in 0 pwl(0 0 1.5u 0 1.56u {vdd})
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xbias vdd 0 en ib_lpf ib_v2i bias

* CONSUMER DIODES
vm_lpf ib_lpf d_lpf 0
vm_v2i ib_v2i d_v2i 0
xd_lpf d_lpf d_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xd_v2i d_v2i d_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* POWER-UP WITH EN FOLLOWING VDD
vsupply_ramp supply_ramp 0 pwl(0 0 1u {vdd})
rsupply_ramp supply_ramp vdd_ramp 1
xbuf_ramp vdd_ramp 0 0 vdd_ramp vdd_ramp en_ramp sky130_fd_sc_hd__buf_1
xbias_ramp vdd_ramp 0 en_ramp ramp_lpf ramp_v2i bias
vm_ramp ramp_lpf d_ramp 0
xd_ramp d_ramp d_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xd_ramp_v2i ramp_v2i ramp_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* COMPLIANCE COPIES HELD AT 0.4 AND 1.0 V
vsupply_hold vdd_hold 0 {vdd}
xbias_low vdd_hold 0 en pin_low low_v2i bias
vpin_low pin_low 0 0.4
xbias_high vdd_hold 0 en pin_high high_v2i bias
vpin_high pin_high 0 1.0
xd_low_v2i low_v2i low_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xd_high_v2i high_v2i high_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

.control
set num_threads=1
tran 1n 4u 0 1n
let i_lpf = i(vm_lpf)*1e6
let i_v2i = i(vm_v2i)*1e6
let i_ramp = i(vm_ramp)*1e6
let last = length(time) - 1
let ib_lpf_ua = i_lpf[last]
let ib_v2i_ua = i_v2i[last]

* off current before en
let off = (time gt 1.3u) * (time lt 1.5u)
let ib_off_na = vecmax(off * max(abs(i_lpf), abs(i_v2i)))*1e3

* settling to 1 %
let en_high = v(en) gt 0.9
let t_en = vecmin(time*en_high + (1 - en_high))
let err = max(abs(i_lpf/ib_lpf_ua - 1), abs(i_v2i/ib_v2i_ua - 1))
let settle_ns = (vecmax(time*(err gt 0.01)) - t_en)*1e9
let err_ramp = abs(i_ramp/i_ramp[last] - 1)
let settle_ramp_ns = (vecmax(time*(err_ramp gt 0.01)) - 1u)*1e9
let p_supply = -i(vsupply)*v(supply)*1e6
let power_uw = p_supply[last]
echo "ib_lpf_ua = $&ib_lpf_ua"
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "ib_off_na = $&ib_off_na"
echo "settle_ns = $&settle_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "power_uw = $&power_uw"

* start-up release
let kick = (v(xbias.start) - v(xbias.nbias))*1e3
let kick_vgs_mv = kick[last]
echo "kick_vgs_mv = $&kick_vgs_mv"

* COMPLIANCE
let i_low = -i(vpin_low)
let i_high = -i(vpin_high)
let compliance_pct = abs(i_low[last] - i_high[last])/ib_lpf_ua*1e8
echo "compliance_pct = $&compliance_pct"
.endc
.end
