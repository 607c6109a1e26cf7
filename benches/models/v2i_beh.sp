* Behavioural V2I: itail = I_fix + (vctrl - Vgs)/R_v2i, tuning current clamped at 1.3 x its value at 1.2 V
* I_fix 170 uA and R_v2i 16.1 kOhm give itail 200 uA and Kvco/f = 1/(itail R_v2i) = 0.31 /V at 0.85 V.
* iref is itail / 20, so that the pump model gives 150 uA at icp 7 at 0.85 V.
.subckt v2i_beh vdd vss vctrl ib preset itail iref
rib ib vss 60k
btune tune 0 v = min(max(v(vctrl, vss) - 0.367, 0), 1.3 * (1.2 - 0.367)) / 16.1k
bout vdd itail i = 170u + v(tune)
bref vdd iref i = (170u + v(tune)) / 20
.ends v2i_beh
