MMD highest clock rate, and lowest rate at which its dynamic nodes hold
.include "spice/mmd.sp"
.param vdd=1.8 code=0 fclk=1e9 edge=40e-12

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK THROUGH KIT INVERTERS, WITH THE ROUTE THAT OUTBUF DRIVES
vclk clk_src 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xinv1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_2
xinv2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_8
cload_clk clk 0 39f

* RATIO BITS, STATIC
vbit3 bit3_src 0 {vdd*floor(code/8)}
vbit2 bit2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0_src 0 {vdd*(code-2*floor(code/2))}
rbit3 bit3_src p3 1k
rbit2 bit2_src p2 1k
rbit1 bit1_src p1 1k
rbit0 bit0_src p0 1k

* RESET RELEASED AT 3 NS
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* DIVIDER, LOADED BY THE DETECTOR FLOP AND ITS WIRE
xdut vdd 0 clk p3 p2 p1 p0 rst fb mmd
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f

.control
set num_threads=1

* BISECTION ON THE CLOCK RATE
* A trial passes when both 16 and 31 divide right. Each measure is cleared first, so a
* missing fb edge fails the trial instead of reusing the last one. Loop state is kept in
* shell variables because every tran opens a new plot.
set low = 0
set high = 4e9
repeat 6
  let middle = ($low + $high)/2
  set f = "$&middle"
  set pass = 1
  foreach n 16 31
    if $pass = 1
      let code = $n - 16
      alterparam code = $&code
      alterparam fclk = $f
      reset
      let tstop = 3e-9 + (8 + 2*$n)/$f
      let tstep = 1/(60*$f)
      tran $&tstep $&tstop
      let vhalf = 0.5*v(vdd)[0]
      let t_fb1 = 0
      let t_fb2 = 0
      meas tran t_fb1 when v(fb)=$&vhalf rise=1 from=3e-9 > /dev/null
      meas tran t_fb2 when v(fb)=$&vhalf rise=2 from=3e-9 > /dev/null
      let ratio = (t_fb2 - t_fb1)*$f
      if abs(ratio - $n) > 0.05
        set pass = 0
      end
    end
  end
  if $pass = 1
    set low = $f
  else
    set high = $f
  end
end
let fmax_mhz = $low/1e6
echo "fmax_mhz = $&fmax_mhz"
set fmin = "$&fmax_mhz"

* SLOW CLOCKS
set holding = 1
foreach fslow 100e6 50e6 20e6
  if $holding = 1
    foreach n 16 31
      if $holding = 1
        let code = $n - 16
        alterparam code = $&code
        alterparam fclk = $fslow
        alterparam edge = 200e-12
        reset
        let tstop = 3e-9 + (8 + 2*$n)/$fslow
        let tstep = 1/(60*$fslow)
        tran $&tstep $&tstop
        let vhalf = 0.5*v(vdd)[0]
        let t_fb1 = 0
        let t_fb2 = 0
        meas tran t_fb1 when v(fb)=$&vhalf rise=1 from=3e-9 > /dev/null
        meas tran t_fb2 when v(fb)=$&vhalf rise=2 from=3e-9 > /dev/null
        let ratio = (t_fb2 - t_fb1)*$fslow
        if abs(ratio - $n) > 0.05
          set holding = 0
        end
      end
    end
    if $holding = 1
      let slow_mhz = $fslow/1e6
      set fmin = "$&slow_mhz"
    end
  end
end
let fmin_mhz = $fmin
echo "fmin_mhz = $&fmin_mhz"
.endc
.end
