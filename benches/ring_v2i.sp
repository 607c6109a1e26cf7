v2i transfer, clamp, bias filter and preset settling

* SUPPLY
vaux vdd 0 {vdd}

* BIAS
* en is driven from a kit buffer, high from the start for the DC and AC
* runs and stepped for the settling run.
ven en_in 0 {vdd}
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbias vdd 0 en ib_lpf ib_v2i bias
xd_lpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
iprobe 0 ib_v2i dc 0 ac 1u

* CONTROL VOLTAGE AND PRESET
vset vset 0 0.85
rset vset vctrl 6k
vpre pre_in 0 0
rpre pre_in preset 2k

* DEVICE UNDER TEST AND THE RING INPUT
* The ring's tail mirror input (W 320 L 1 diode) stands in for the ring.
xv2i vdd 0 vctrl ib_v2i preset itail iref v2i
* The pump's reference diode, 4 units of W 2 / L 2, loads iref.
viref iref iref_d 0
xd_iref iref_d iref_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
vitail itail ring_in 0
xring_in ring_in ring_in 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1

* R_V2I REPLICA
* The same ten units as RV, at 1 V, so that the tuning current can be read
* from the voltage on tune_src. The kit's xhigh_po ignores m, so each unit
* is its own instance.
vrref rref 0 1
xrref0 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref1 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref2 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref3 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref4 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref5 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref6 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref7 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref8 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1
xrref9 rref 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1

* START
* The xhigh_po body also has a solution with tune_src near 65 V and no tuning
* current, which plain Newton can reach. The node sets start every operating
* point near the true one, and the transfer counts any that misses it.
.nodeset v(xv2i.tune_src)=0.3 v(xv2i.sense)=1.1 v(xv2i.tune_top)=1.4

.control
set num_threads=1

* TRANSFER
op
let vddv = v(vdd)
set vddv = $&vddv
let rv = -1/i(vrref)
set rv = $&rv
destroy all
setplot const
let vlist = vector(6)
let vlist[0] = 0.5
let vlist[1] = 0.8
let vlist[2] = 0.85
let vlist[3] = 0.9
let vlist[4] = 1.2
let vlist[5] = $vddv
let itl = vector(6)
let itu = vector(6)
let irf = vector(6)
let missed = 0
foreach k 0 1 2 3 4 5
  setplot const
  let vk = vlist[$k]
  alter vset dc = $&vk
  op
  let a = i(vitail)*1e6
  let b = v(xv2i.tune_src)/$rv*1e6
  let c = i(viref)*1e6
  let d = (v(xv2i.tune_src) lt 0.02) + (v(xv2i.tune_src) gt v(vctrl))
  set a = $&a
  set b = $&b
  set c = $&c
  set d = $&d
  setplot const
  let missed = missed + $d
  let itl[$k] = $a
  let itu[$k] = $b
  let irf[$k] = $c
  destroy all
end
setplot const
set missedcount = $&missed
let kvi_per_v = ln(itl[3]/itl[1])/0.1
let clamp_ratio = itu[5]/itu[4]
let itail_lo_ua = itl[0]
let itail_mid_ua = itl[2]
let itail_hi_ua = itl[4]
let itail_top_ua = itl[5]
let itune_lo_ua = itu[0]
let iref_mid_ua = irf[2]
let ratio_lo = itl[0]/irf[0]
let ratio_mid = itl[2]/irf[2]
let ratio_hi = itl[4]/irf[4]
let ratio_top = itl[5]/irf[5]
set itail_lo = $&itail_lo_ua
set itail_mid = $&itail_mid_ua
set itail_hi = $&itail_hi_ua
set itail_top = $&itail_top_ua
set itune_lo = $&itune_lo_ua
set iref_mid = $&iref_mid_ua
set rlo = $&ratio_lo
set rmid = $&ratio_mid
set rhi = $&ratio_hi
set rtop = $&ratio_top
set clampr = $&clamp_ratio
set kvi = $&kvi_per_v
alter vset dc = 0.85

* BIAS FILTER
ac dec 20 1 100meg
let g = vm(xv2i.ibf)/vm(ib_v2i)
meas ac fc when g=0.7071 fall=1 > /dev/null
let fc_khz = fc/1e3
set fck = $&fc_khz
destroy all
alter vpre dc = $vddv
ac dec 20 1k 1g
let g = vm(xv2i.ibf)/vm(ib_v2i)
meas ac fcp when g=0.7071 fall=1 > /dev/null
let fc_preset_mhz = fcp/1e6
set fcpm = $&fc_preset_mhz
destroy all

* PRESET SETTLING FROM BIAS ENABLE
* en rises at 100 ns with preset high; itail must settle to 1 % well inside
* the 1.3 us preset step.
alter ven dc = 0
alter ven pwl = [ 0 0 100n 0 110n $vddv ]
tran 2n 3u
meas tran fin avg i(vitail) from=2.5u to=3u > /dev/null
let err = abs(i(vitail)-fin)/fin
meas tran tlast when err=0.01 fall=last > /dev/null
let settle_ns = (tlast-100e-9)*1e9
set settle = $&settle_ns
destroy all

* NO BIAS
alter ven dc = 0
alter ven pwl = [ 0 0 1 0 ]
alter vpre dc = 0
op
let ioff = i(vitail)*1e6
set ioff = $&ioff
destroy all

echo "itail_lo_ua = $itail_lo"
echo "itail_mid_ua = $itail_mid"
echo "itail_hi_ua = $itail_hi"
echo "itail_top_ua = $itail_top"
echo "itune_lo_ua = $itune_lo"
echo "iref_mid_ua = $iref_mid"
echo "itail_per_iref_lo = $rlo"
echo "itail_per_iref_mid = $rmid"
echo "itail_per_iref_hi = $rhi"
echo "itail_per_iref_top = $rtop"
echo "clamp_ratio = $clampr"
echo "kvi_per_v = $kvi"
echo "fc_khz = $fck"
echo "fc_preset_mhz = $fcpm"
echo "settle_ns = $settle"
echo "ioff_ua = $ioff"
echo "false_points = $missedcount"
.endc
.end
