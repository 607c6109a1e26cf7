lpf preset release at code 8, with boost ended before it, with the filter in its loop place

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vtb 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* REFERENCE AND LOGIC
* The logic's registers are kit flip-flops on the buffered reference, set or reset
* until 5 ns so that the operating point has preset and boost high and en low.
* Boost falls on the edge at 100 ns, as the code search ends. Preset falls and en
* rises boost_settle_cycles edges later, which must equal BOOST_SETTLE_CYCLES in
* the logic's package (release.py fails otherwise).
.param boost_settle_cycles = 16
.param t_release = {100n + 40n*boost_settle_cycles}
.param t_stop = {t_release + 1.1u}
.csparam t_stop = {t_stop}
vref refsource 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rref refsource refpad 50
xrefbuf refpad 0 0 vtb vtb refclk sky130_fd_sc_hd__buf_2
vinit init 0 pwl(0 0 5n 0 5.1n {vdd})
vpreset_next preset_next 0 pwl(0 {vdd} {t_release - 30n} {vdd} {t_release - 29.9n} 0)
ven_next en_next 0 pwl(0 0 {t_release - 30n} 0 {t_release - 29.9n} {vdd})
vboost_next boost_next 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
xpreset_reg refclk preset_next init 0 0 vtb vtb preset_q sky130_fd_sc_hd__dfstp_1
xen_reg refclk en_next init 0 0 vtb vtb en_q sky130_fd_sc_hd__dfrtp_1
xboost_reg refclk boost_next init 0 0 vtb vtb boost_q sky130_fd_sc_hd__dfstp_1
vlow low 0 0

* RELEASE
* Code 8, boost low. The detector's inputs are held low, so the pump (code 7)
* stays idle when en rises.
xpreset1 preset_q 0 0 vtb vtb preset1 sky130_fd_sc_hd__buf_2
xen1 en_q 0 0 vtb vtb pfd_en1 sky130_fd_sc_hd__buf_2
xbias1 vdd 0 en ib_lpf1 ib_v2i1 bias
xpfd1 vdd 0 low low pfd_en1 up1 upb1 dn1 dnb1 late1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 low vdd vdd vdd iref1 vcp1 cp
xdut1 vdd 0 vcp1 ib_lpf1 preset1 low vdd low low low vctrl1 lpf
xv2i1 vdd 0 vctrl1 ib_v2i1 preset1 itail1 iref1 v2i

* RELEASE WITH A KNOWN CHARGE
* The same, with 0.5 pC into vcp from the release edge (10 uA for 50 ns). The
* difference from the first gives the filter's answer to a pump charge, against
* which the step left by the release is read as a charge.
xpreset2 preset_q 0 0 vtb vtb preset2 sky130_fd_sc_hd__buf_2
xen2 en_q 0 0 vtb vtb pfd_en2 sky130_fd_sc_hd__buf_2
xbias2 vdd 0 en ib_lpf2 ib_v2i2 bias
xpfd2 vdd 0 low low pfd_en2 up2 upb2 dn2 dnb2 late2 pfd
xcp2 vdd 0 up2 upb2 dn2 dnb2 low vdd vdd vdd iref2 vcp2 cp
xdut2 vdd 0 vcp2 ib_lpf2 preset2 low vdd low low low vctrl2 lpf
xv2i2 vdd 0 vctrl2 ib_v2i2 preset2 itail2 iref2 v2i
icharge 0 charge pwl(0 0 {t_release} 0 {t_release + 0.1n} 10u {t_release + 50n} 10u {t_release + 50.1n} 0)
vcharge charge vcp2 0

* BOOST
* As the first, with boost high through the preset until its fall before the
* release. The difference from the first is what boost leaves on vctrl.
xpreset3 preset_q 0 0 vtb vtb preset3 sky130_fd_sc_hd__buf_2
xen3 en_q 0 0 vtb vtb pfd_en3 sky130_fd_sc_hd__buf_2
xboost3 boost_q 0 0 vtb vtb boost3 sky130_fd_sc_hd__buf_2
xbias3 vdd 0 en ib_lpf3 ib_v2i3 bias
xpfd3 vdd 0 low low pfd_en3 up3 upb3 dn3 dnb3 late3 pfd
xcp3 vdd 0 up3 upb3 dn3 dnb3 low vdd vdd vdd iref3 vcp3 cp
xdut3 vdd 0 vcp3 ib_lpf3 preset3 boost3 vdd low low low vctrl3 lpf
xv2i3 vdd 0 vctrl3 ib_v2i3 preset3 itail3 iref3 v2i

* LOADS
* itail feeds a copy of the ring's tail mirror (its diode and four tail gates), so
* the ring's switching, which does not reach vctrl, is left out of the run.
xtd1 itail1 itail1 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1
xtg1 0 itail1 0 0 sky130_fd_pr__nfet_01v8 W=192 L=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 m=4
xtd2 itail2 itail2 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1
xtg2 0 itail2 0 0 sky130_fd_pr__nfet_01v8 W=192 L=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 m=4
xtd3 itail3 itail3 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.38 m=1
xtg3 0 itail3 0 0 sky130_fd_pr__nfet_01v8 W=192 L=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 m=4
xlate1 late1 0 0 vtb vtb late_load1 sky130_fd_sc_hd__inv_1
xlate2 late2 0 0 vtb vtb late_load2 sky130_fd_sc_hd__inv_1
xlate3 late3 0 0 vtb vtb late_load3 sky130_fd_sc_hd__inv_1

* Each xhigh_po body is a resistor that depends on its own voltage, and Newton can
* run away with it at a node that hangs on such resistors. The plain Newton start is
* skipped in favour of gmin stepping.
.option noopiter
.options method=trap


* The KLU solver gives the same solution as Sparse 1.3 in less time.
.options klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9

* The reference's edges set the steps. Between them a largest step of 5 ns in place
* of 1 ns moved the boost figures by at most 0.04 uV and the release's own by at most
* 10 uV (the peak at fast), in 31 % fewer Newton iterations (tt).
save v(preset1) v(vctrl1) v(vcp1) v(vctrl2) i(vcharge) v(boost3) v(vctrl3) v(xdut3.b) v(vcp3) v(xdut1.a) v(xdut1.b) v(xdut3.a)
tran 0.1n $&t_stop 0 5n
wrdata release.data v(preset1) v(vctrl1) v(vcp1) v(vctrl2) i(vcharge) v(boost3) v(vctrl3) v(xdut3.b) v(vcp3) v(xdut1.a) v(xdut1.b) v(xdut3.a)
.endc

.end
