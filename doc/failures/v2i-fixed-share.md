# Fixed share of itail and Kvco/f

With I_fix at 0.85 of itail, Kvco/f = 1/(itail R_v2i) assumes the frequency is proportional to itail. The ring with diode and cross-coupled loads is not slew limited: in scratch decks with an ideal itail its frequency goes as itail to the power 0.5 to 0.7 (0.55 at band 15 and 0.67 at band 8 at tt, 0.43 and 0.52 at slow before the tail was widened), because the load conductance and the swing both grow with the current. Kvco/f is that exponent divided by itail R_v2i, so I_fix at 0.85 would give about 0.14 /V.

Current-source loads with a cross-coupled latch gave an exponent of 0.8 to 0.96 but a common mode of 0.9 V and a swing from rail to rail (1.5 to 1.7 V), which ties the frequency to vdd. We kept the diode loads and raised the tuning share instead: at the preset the tuning current is about half of itail.

The plain degenerated V2I then gives a Kvco/f that falls across the window as 1/itail, which the exponent makes steeper. `make bench-ring-v2i CORNER=tt` gives kvi_per_v = 0.62 (d ln itail / d vctrl at 0.85 V), and the ring turns that into kvco_b0 = 0.39, kvco_b8 = 0.37 and kvco_b15 = 0.35 /V (`make bench-ring-bands CORNER=tt`).

Attempts at Kvco/f near 0.31 /V at tt:
- R_v2i 8.5 kOhm, 5 fF fixed capacitance a node: 0.42, 0.44 and 0.34 /V for bands 0, 8 and 15, overlap 11.4 %.
- R_v2i 13 kOhm, 12 fF and 2.3 x output: 0.36, 0.38 and 0.30 /V, overlap 9.3 %, band 0 at 0.5 V 291 MHz.
- 13 kOhm, 13 fF, NMOS switches, wider tail and loads, 22 fF unit: 0.37, 0.36 and 0.35 /V, overlap 11.1 % at tt but 5.97 % at slow.
- The same with a 20 fF unit and 2.2 x output (final): 0.39, 0.37 and 0.35 /V, overlap 13.5 % at tt and 7.8 % at slow.

We did not go lower. Band 15 has the lowest exponent, and its overlap with band 14 shrinks with its gain, so a lower Kvco/f costs the top overlap first.
