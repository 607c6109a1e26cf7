* Behavioural tri-state detector with a 300 ps reset and the late flag
.subckt pfd_beh vdd vss ref fb en up upb dn dnb late
aref [ref fb en] [ref_d fb_d en_d] pfd_in
.model pfd_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)

ahigh one pfd_high
.model pfd_high d_pullup
alow zero pfd_low
.model pfd_low d_pulldown

* DETECTOR
aup one ref_d zero clear up_d upn_d pfd_ff
adn one fb_d zero clear dn_d dnn_d pfd_ff
.model pfd_ff d_dff(clk_delay = 100p set_delay = 100p reset_delay = 100p rise_delay = 1p fall_delay = 1p)
aboth [up_d dn_d] both_d pfd_and
.model pfd_and d_and(rise_delay = 300p fall_delay = 50p)
aoff en_d en_n pfd_inv
.model pfd_inv d_inverter(rise_delay = 1p fall_delay = 1p)
aclear [both_d en_n] clear pfd_or
.model pfd_or d_or(rise_delay = 1p fall_delay = 1p)

* LATE SAMPLES
aref2 ref_d ref_late pfd_delay
afb2 fb_d fb_late pfd_delay
.model pfd_delay d_buffer(rise_delay = 2n fall_delay = 2n)
alateup up_d ref_late zero zero late_up late_upn pfd_ff
alatedn dn_d fb_late zero zero late_dn late_dnn pfd_ff
alate [late_up late_dn] late_d pfd_or

* OUTPUTS
aout [up_d upn_d dn_d dnn_d late_d] [up upb dn dnb late] pfd_out
.model pfd_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.ends pfd_beh
