bias output current over temperature

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven_in en_in 0 pwl(0 0 0.1u 0 0.101u {vdd})
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST AND CONSUMER DIODES
xbias vdd 0 en ib_lpf ib_v2i bias
vm_lpf ib_lpf d_lpf 0
xd_lpf d_lpf d_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xd_v2i ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

.control
set num_threads=1

* Start from en at each temperature rather than from an operating point.
* A DC solve can land on a false solution of the xhigh_po model.
foreach t -40 27 125
  option temp=$t
  tran 2n 1.5u
  let i_lpf = i(vm_lpf)*1e6
  let ib = i_lpf[length(i_lpf) - 1]
  set ib_$t = $&ib
end
let ib_cold_ua = $ib_-40
let ib_room_ua = $ib_27
let ib_hot_ua = $ib_125
let tc_ppm_per_k = (ib_hot_ua - ib_cold_ua)/ib_room_ua/165*1e6
echo "ib_cold_ua = $&ib_cold_ua"
echo "ib_room_ua = $&ib_room_ua"
echo "ib_hot_ua = $&ib_hot_ua"
echo "tc_ppm_per_k = $&tc_ppm_per_k"
.endc
.end
