* Behavioural oscillator and divider as one source of feedback edges, for the pump bench
* ln f(vctrl) is the straight line through two measured points (v1, f1) and (v2, f2), v1 < v2, carried on
* 0.5 V beyond them and sampled at quarters between them. fb runs at f / n, rises after its latency and is
* high for one oscillator period, as the oscillator and its divide-by-n would give it.
.subckt oscillator_divided_beh vdd vss vctrl fb clk_out mon
+ params: v1 = 0.48 f1 = 395e6 v2 = 0.52 f2 = 405e6 n = 16 latency = 127p

* OUTPUTS HELD AT REST
rclk clk_out vss 1meg
rmon mon vss 1meg

* DIVIDED OSCILLATOR
* Each oscillator edge would be a forced time point of the analog solver, 32 or more a reference cycle,
* so the divided phase is integrated in place of the oscillator's.
.param gain = {ln(f2 / f1) / (v2 - v1)} span = {v2 - v1}
aosc vctrl fb_d oscillator_divided_beh_vco
.model oscillator_divided_beh_vco d_osc(
+ cntl_array = [{v1 - 0.5} {v1} {v1 + 0.25 * span} {v1 + 0.5 * span} {v1 + 0.75 * span} {v2} {v2 + 0.5}]
+ freq_array = [{f1 * exp(-0.5 * gain) / n} {f1 / n} {f1 * exp(0.25 * span * gain) / n} {f1 * exp(0.5 * span * gain) / n}
+ {f1 * exp(0.75 * span * gain) / n} {f2 / n} {f2 * exp(0.5 * gain) / n}]
+ duty_cycle = {1 / n} init_phase = 0 rise_delay = {latency} fall_delay = {latency})
aout [fb_d] [fb] oscillator_divided_beh_out
.model oscillator_divided_beh_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.ends oscillator_divided_beh
