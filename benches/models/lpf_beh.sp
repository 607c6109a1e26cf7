* Behavioural filter: explicit R, the multiplier as C1 into a diode mirrored x15, C2, R3, C3, and the preset
* The multiplier's diode is 1/gm1 = 35.7 kOhm, so its series part 1/((M+1) gm1) is 2.23 kOhm and the explicit R is 1.77 kOhm.
.subckt lpf_beh vdd vss vcp ib preset boost plev3 plev2 plev1 plev0 vctrl
rib ib vss 60k
rx vcp a 1.77k
c1 a b 26p
rdiode b vss 35.7k
gmirror a vss b vss '15 / 35.7k'
c2 vcp vss 6p
r3 vcp vctrl 6k
c3 vctrl vss 2.2p

* PRESET
* Taps of a string across vdd: 0.45 V + 50 mV a code at 1.8 V, and code 15 at 1.2875 V.
bcode code vss v = 8 * (v(plev3, vss) > 0.9) + 4 * (v(plev2, vss) > 0.9) + 2 * (v(plev1, vss) > 0.9) + (v(plev0, vss) > 0.9)
bvpre vpre vss v = v(vdd, vss) / 1.8 * (v(code, vss) > 14.5 ? 1.2875 : 0.45 + 0.05 * v(code, vss))
spre vpre a preset vss lpf_switch
spreb b vss preset vss lpf_switch
.model lpf_switch sw(vt = 0.9 vh = 0.05 ron = 2k roff = 1e12)
.ends lpf_beh
