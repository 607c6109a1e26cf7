.subckt mmd vdd vss clk p3 p2 p1 p0 rst fb

* RESET SYNCHRONISER
* rst sets rst_sync at once and clears it after the next rising edge of clk. One flop is
* enough here: it has most of a clk period to settle, and release happens once per calibration.
xms1 sync_up rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms2 sync_x clk sync_up vdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms3 sync_x rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xms4 sync_y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms5 sync_y sync_x sync_dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms6 sync_dn1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms7 sync_z sync_y vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms8 sync_z clk sync_dn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms9 sync_dn2 sync_y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xms10 sync_z rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ W 1: wins over ms7 while clk is high
xms11 rst_sync sync_z vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ W 2 / 1: rst_sync carries 24 gates and 44 fF, and falls while clk is high at 750 MHz
xms12 rst_sync sync_z vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* DIVIDER CHAIN
xcell0 vdd vss clk mod1 p0 rst_sync clk1 mod0 div23
xcell1 vdd vss clk1 mod2 p1 rst_sync clk2 mod1 div23
xcell2 vdd vss clk2 mod3 p2 rst_sync clk3 mod2 div23
xcell3 vdd vss clk3 vdd p3 rst_sync out3 mod3 div23

* OUTPUT
* mod0 is already a flop output on clk, high for one clk period per output cycle, so fb is
* mod0 buffered. A second flop on mod0 would add an edge to the latency, and because mod0 is
* high in reset it would launch a false fb at the second edge after release. fb is high in
* reset instead and falls at that edge, which no rising-edge input sees.
xmf1 fb_b mod0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ W 0.84 / 0.42: the load on mod0 that the flop input was
xmf2 fb_b mod0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xmf3 fb fb_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ W 2 / 1: detector flops and their route
xmf4 fb fb_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* WIRE LOADS
* cw: 1 fF per gate driven plus 0.5 fF per um of route, rst_sync 40 um along the chain
cw_sync_x sync_x vss 2f
cw_sync_y sync_y vss 3f
cw_sync_z sync_z vss 3f
cw_rst_sync rst_sync vss 44f
cw_fb_b fb_b vss 3f
.ends mmd
