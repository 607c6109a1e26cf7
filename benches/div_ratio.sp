MMD divide ratio, clk to fb delay and first fb edge after reset
.include "spice/mmd.sp"
.param vdd=1.8 code=0

* SUPPLIES
vsup vdd 0 {vdd}
vmmd vdd_mmd 0 {vdd}

* RING PHASES, 0.5 V PEAK TO PEAK EACH SIDE, THROUGH THE RING OUTPUT RESISTANCE
vring_p ring_p 0 sin(1.2 0.25 750e6)
vring_n ring_n 0 sin(1.2 -0.25 750e6)
rring_p ring_p p 2k
rring_n ring_n n 2k

* CLOCK BUFFER AND ITS LOADS
xbuf vdd 0 p n clk_out clk mon outbuf
cload_out clk_out 0 100f
cload_mon mon 0 10f

* RATIO BITS, STATIC
vbit3 bit3_src 0 {vdd*floor(code/8)}
vbit2 bit2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0_src 0 {vdd*(code-2*floor(code/2))}
rbit3 bit3_src p3 1k
rbit2 bit2_src p2 1k
rbit1 bit1_src p1 1k
rbit0 bit0_src p0 1k

* RESET FROM THE REFERENCE DOMAIN, RELEASED AT 10 NS
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* DIVIDER, LOADED BY THE DETECTOR FLOP AND ITS WIRE
xdut vdd_mmd 0 clk p3 p2 p1 p0 rst fb mmd
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f

.control
set num_threads=1
let period = 1/750e6

* Each run's figures are cleared first, so a missing edge shows as a wrong count instead of
* the last run's value. The worst count is kept in a shell variable because every tran opens
* a new plot.
set worst = 0
foreach n 16 23 31 30
  let code = $n - 16
  alterparam code = $&code
  reset
  let tstop = 10e-9 + (22 + 3*$n)*period
  tran 20p $&tstop
  let vhalf = 0.5*v(vdd)[0]
  let t_fb1 = 0
  let t_fb2 = 0
  let t_fb3 = 0
  meas tran t_release when v(rst)=$&vhalf fall=1 > /dev/null
  meas tran t_edge when v(clk)=$&vhalf rise=1 from=$&t_release > /dev/null
  meas tran t_fb1 when v(fb)=$&vhalf rise=1 from=$&t_release > /dev/null
  meas tran t_fb2 when v(fb)=$&vhalf rise=2 from=$&t_release > /dev/null
  meas tran t_fb3 when v(fb)=$&vhalf rise=3 from=$&t_release > /dev/null

  * clk edges after the first one after release, up to the one that launches fb
  let first_edge = floor((t_fb1 - t_edge)/period)
  let edge_error = abs(first_edge - $n)
  if edge_error > $worst
    set worst = "$&edge_error"
  end
  let lag = t_fb2 - t_edge
  let tclk_fb_ps = (lag - period*floor(lag/period))*1e12
  let ratio = (t_fb3 - t_fb2)/period
  echo "ratio_$n = $&ratio"
  echo "first_edge_$n = $&first_edge"
  echo "tclk_fb_ps = $&tclk_fb_ps"

  if $n = 30
    meas tran i_mmd avg i(vmmd) from=$&t_fb2 to=$&t_fb3 > /dev/null
    let power_mw = -i_mmd*v(vdd)[0]*1e3
    echo "power_mw = $&power_mw"
  end
end
let first_edge_error = $worst
echo "first_edge_error = $&first_edge_error"
.endc
.end
