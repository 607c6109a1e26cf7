# Tuning current limit

The tuning current has no separate clamp. It stops growing where MT leaves saturation, as vctrl nears vdd. At vctrl = vdd it is 1.51, 1.39 and 1.61 times its value at 1.2 V at tt, slow and fast (`make bench-ring-v2i`, clamp_ratio), against the 1.3 asked. The highest ring frequency at vctrl = vdd is printed as fclamp_mhz by `make bench-ring-bands`.

A regular NMOS in series with R_v2i (W 17.6, L 2, gate on the filtered bias line, saturating at 1.3 times the tuning current at 1.2 V) limited the total itail at vdd to 1.23 instead of 1.29 times its 1.2 V value at tt, but it lowered d ln itail / d vctrl by 8 % at 0.85 V and 10 % at 1.2 V (scratch DC sweep at tt). It is a current limit only near saturation, so the window top compresses first, and that cost falls on the slow corner, whose top overlap was then 6 %. It was left out.
