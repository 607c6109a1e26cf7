* Behavioural V2I: itail = I_fix + (vctrl - Vgs)/R_v2i, tuning current clamped at 1.3 x its value at 1.2 V
* I_fix 170 uA and R_v2i 16.1 kOhm give itail 200 uA and Kvco/f = 1/(itail R_v2i) = 0.31 /V at 0.85 V.
.subckt v2i_beh vdd vss vctrl ib preset itail
rib ib vss 60k
btune tune 0 v = min(max(v(vctrl, vss) - 0.367, 0), 1.3 * (1.2 - 0.367)) / 16.1k
bout vdd itail i = 170u + v(tune)
.ends v2i_beh
