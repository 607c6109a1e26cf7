* Behavioural divider: divides clk by the parameter n while rst is low, and holds its count in reset
* The program bits are not read: the bench passes the same ratio as n. fb is high for one clk period, 229 ps
* after its clk edge, as the transistor divider at tt (tclk_fb_ps of make bench-div-ratio).
.subckt mmd_beh vdd vss clk p3 p2 p1 p0 rst fb params: n = 30
ain [clk rst] [clk_d rst_d] mmd_in
.model mmd_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
arun rst_d run_d mmd_inv
.model mmd_inv d_inverter(rise_delay = 1p fall_delay = 1p)
agate [clk_d run_d] gated_d mmd_and
.model mmd_and d_and(rise_delay = 1p fall_delay = 1p)
adiv gated_d fb_d mmd_div
.model mmd_div d_fdiv(div_factor = {n} high_cycles = 1 i_count = 0 rise_delay = 229p fall_delay = 229p)
aout [fb_d] [fb] mmd_out
.model mmd_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.ends mmd_beh
