Output buffer edges, duty cycle, monitor tap and power from the ring phases
.include "spice/mmd.sp"
.param vdd=1.8 fin=750e6 amp=0.2 cm=1.2

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}

* RING PHASES THROUGH THE RING OUTPUT RESISTANCE
vring_p ring_p 0 sin({cm} {amp} {fin})
vring_n ring_n 0 sin({cm} {-amp} {fin})
rring_p ring_p p 2k
rring_n ring_n n 2k

xdut vdd_buf 0 p n clk_out clk mon outbuf

* LOADS: SPECIFICATION LOAD, MMD ON CLK, MONITOR COUNTER FLOP ON MON
cload_out clk_out 0 100f
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xmmd vdd 0 clk vdd vdd vdd 0 rst fb mmd
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f
xcount mon vdd vdd 0 0 vdd vdd count_q sky130_fd_sc_hd__dfrtp_1
cw_mon mon 0 10f

.control
set num_threads=1
let period = 1/750e6

* SMALLEST AND LARGEST RING SWING, AT THE LOW AND HIGH COMMON MODE
foreach case 1 2
  if $case = 1
    alterparam amp = 0.2
    alterparam cm = 1.0
  else
    alterparam amp = 0.4
    alterparam cm = 1.4
  end
  reset
  let tstop = 44*period
  tran 20p $&tstop
  let vhalf = 0.5*v(vdd)[0]
  let vlow = 0.1*v(vdd)[0]
  let vhigh = 0.9*v(vdd)[0]
  meas tran t_rise1 when v(clk_out)=$&vhalf rise=20 > /dev/null
  meas tran t_fall when v(clk_out)=$&vhalf fall=1 from=$&t_rise1 > /dev/null
  meas tran t_rise2 when v(clk_out)=$&vhalf rise=1 from=$&t_fall > /dev/null
  meas tran fall_s trig v(clk_out) val=$&vhigh fall=1 td=$&t_rise1 targ v(clk_out) val=$&vlow fall=1 td=$&t_rise1 > /dev/null
  meas tran rise_s trig v(clk_out) val=$&vlow rise=1 td=$&t_fall targ v(clk_out) val=$&vhigh rise=1 td=$&t_fall > /dev/null
  meas tran t_mon1 when v(mon)=$&vhalf rise=2 > /dev/null
  meas tran t_mon2 when v(mon)=$&vhalf rise=4 > /dev/null
  let t_end = t_rise1 + 8*period
  meas tran i_buf avg i(vbuf) from=$&t_rise1 to=$&t_end > /dev/null

  let rise_ps = rise_s*1e12
  let fall_ps = fall_s*1e12
  let duty_pct = 100*(t_fall - t_rise1)/(t_rise2 - t_rise1)
  let mon_mhz = 2/(t_mon2 - t_mon1)/1e6
  let power_mw = -i_buf*v(vdd)[0]*1e3
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "mon_mhz = $&mon_mhz"
  echo "power_mw = $&power_mw"
end

* BISECTION ON THE INPUT RATE, SMALLEST SWING
* A trial passes when mon runs at exactly f/8. Each measure is cleared first, so a
* missing mon edge fails the trial instead of reusing the last one. Loop state is kept
* in shell variables because every tran opens a new plot.
alterparam amp = 0.2
alterparam cm = 1.2
set low = 0
set high = 5e9
repeat 6
  let middle = ($low + $high)/2
  set f = "$&middle"
  alterparam fin = $f
  reset
  let tstop = 36/$f
  let tstep = 1/(60*$f)
  tran $&tstep $&tstop
  let vhalf = 0.5*v(vdd)[0]
  let t_mon1 = 0
  let t_mon2 = 0
  meas tran t_mon1 when v(mon)=$&vhalf rise=2 > /dev/null
  meas tran t_mon2 when v(mon)=$&vhalf rise=3 > /dev/null
  let division = (t_mon2 - t_mon1)*$f
  if abs(division - 8) < 0.05
    set low = $f
  else
    set high = $f
  end
end
let fmax_mhz = $low/1e6
echo "fmax_mhz = $&fmax_mhz"
.endc
.end
