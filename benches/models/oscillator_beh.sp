* Behavioural oscillator and divider, for the settling run
* ln f(vctrl) is the straight line through two measured points (v1, f1) and (v2, f2), v1 < v2, carried on
* 0.5 V beyond them and sampled at quarters between them. fb rises on every n-th oscillator edge after its
* latency and is high for one period.
.subckt oscillator_beh vdd vss vctrl fb clk_out mon
+ params: v1 = 0.8 f1 = 700e6 v2 = 0.9 f2 = 800e6 n = 30 latency = 127p

* OUTPUTS HELD AT REST
rclk clk_out vss 1meg
rmon mon vss 1meg

* OSCILLATOR AND DIVIDER
.param gain = {ln(f2 / f1) / (v2 - v1)} span = {v2 - v1}
aosc vctrl clk_d oscillator_beh_vco
.model oscillator_beh_vco d_osc(
+ cntl_array = [{v1 - 0.5} {v1} {v1 + 0.25 * span} {v1 + 0.5 * span} {v1 + 0.75 * span} {v2} {v2 + 0.5}]
+ freq_array = [{f1 * exp(-0.5 * gain)} {f1} {f1 * exp(0.25 * span * gain)} {f1 * exp(0.5 * span * gain)}
+ {f1 * exp(0.75 * span * gain)} {f2} {f2 * exp(0.5 * gain)}]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1p fall_delay = 1p)
adiv clk_d fb_d oscillator_beh_div
.model oscillator_beh_div d_fdiv(div_factor = {n} high_cycles = 1 i_count = 0 rise_delay = {latency} fall_delay = {latency})
aout [fb_d] [fb] oscillator_beh_out
.model oscillator_beh_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.ends oscillator_beh
