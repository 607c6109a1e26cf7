* Behavioural output buffer: comparator to CMOS, and a divide-by-8 monitor tap
.subckt outbuf_beh vdd vss p n clk_out clk mon
bclk clk vss v = v(vdd, vss) / (1 + exp(-40 * v(p, n)))
bout drive vss v = v(vdd, vss) / (1 + exp(-40 * v(p, n)))
rout drive clk_out 200
aclk [clk] [clk_d] outbuf_in
.model outbuf_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
adiv clk_d mon_d outbuf_div
.model outbuf_div d_fdiv(div_factor = 8 high_cycles = 4 i_count = 0 rise_delay = 1p fall_delay = 1p)
amon [mon_d] [mon] outbuf_out
.model outbuf_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.ends outbuf_beh
