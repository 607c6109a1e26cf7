* empress-tick core: the analog loop and its dividers
.subckt pll_core vdd vss ref en pfd_en preset boost plev3 plev2 plev1 plev0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 r3 r2 r1 r0 div_rst clk_out mon late

* BIAS AND DETECTOR
xbias vdd vss en ib_lpf ib_v2i bias
xpfd vdd vss ref fb pfd_en up upb dn dnb late pfd

* PUMP AND FILTER
xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 iref vcp cp
xlpf vdd vss vcp ib_lpf preset boost plev3 plev2 plev1 plev0 vctrl lpf

* OSCILLATOR
xv2i vdd vss vctrl ib_v2i preset itail iref v2i
xring vdd vss itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 ring

* OUTPUT AND FEEDBACK
xout vdd vss p3 n3 clk_out clk mon outbuf
xmmd vdd vss clk r3 r2 r1 r0 div_rst fb mmd
.ends pll_core
