# lpf: the release gate raises the preset's output resistance at slow_cold

The preset driver reaches vctrl through the release gate (MDVN and MDVP), which is on while preset is high. Its resistance is in series with RSH, so it adds to the driver's output resistance, which must stay at 2 kΩ or less at every code and corner.

## Symptom

With the gate as first built (MDVN lvt W 80, MDVP W 80, both L 0.15), `make params CORNER=slow_cold` (schematic with wire loads) gave the preset's output resistance per code from vctrl forced 10 mV either side of the level. Up to code 10 it stayed under 1.8 kΩ, but codes 11 to 14 gave 2167, 3220, 3338 and 2444 Ω. Code 15 fell back to 1744 Ω. At the other corners the largest figure was 1868 Ω (slow, code 12).

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| tt, Ω | 1507 | 1510 | 1518 | 1533 | 1557 | 1575 | 1568 | 1491 |
| slow | 1820 | 1828 | 1841 | 1857 | 1868 | 1866 | 1848 | 1758 |
| fast | 1248 | 1248 | 1248 | 1252 | 1261 | 1280 | 1297 | 1247 |
| slow_cold | 1671 | 1701 | 1800 | 2167 | 3220 | 3338 | 2444 | 1744 |
| fast_hot | 1378 | 1378 | 1378 | 1380 | 1382 | 1382 | 1379 | 1325 |

## Cause

A copy of the parameter script's preset deck at slow_cold, which also reads the driver's own node drv, splits the figure into the driver and the gate:

| code | level, mV | at vctrl, Ω | at drv, Ω | gate, Ω |
|---|---|---|---|---|
| 8 | 805.4 | 1671 | 1623 | 48 |
| 11 | 947.6 | 2167 | 1608 | 558 |
| 13 | 1042.4 | 3338 | 1595 | 1743 |
| 15 | 1220.1 | 1744 | 1548 | 196 |

The driver itself stays near RSH, and the gate's resistance peaks near 1 V. There the lvt NMOS has 0.67 V of gate drive and the PMOS 1.04 V, both weak at ss and -40 °C with their bodies at the rails (we did not read the devices' operating points). The gate was sized at code 8, where it added 18 to 56 Ω at the five corners.

## Attempts

Each attempt was measured first at slow_cold with a copy of the preset bench's deck in build/ that sweeps every code and reads drv as well as vctrl. On the old gate it gives the parameter file's figures to 0.01 Ω. For attempts 1 and 2 the lpf netlist was edited in build/, and the release bench was run on it through `signoff sim benches/lpf.toml release` at tt (schematic). Attempt 3 is the schematic as committed, with C3 retrimmed. The worst figure is the largest output resistance over codes 0 to 15.

| attempt | change | worst at slow_cold | gate there | worst at the other corners | release_peak_mv, tt | release_step_1us_mv, tt |
|---|---|---|---|---|---|---|
| before | MDVN lvt W 80, MDVP W 80, L 0.15 | 3338 Ω, code 13 | 1743 Ω | 1868 Ω, slow | -14.76 | -0.274 |
| 1 | MDVP W 400 (standard, L 0.15) | 2347 Ω, code 12 | 746 Ω | not run | not run | not run |
| 2 | MDVP lvt (pfet_01v8_lvt), W 80, L 0.35 | 1779 Ω, code 11 | 171 Ω | 1850 Ω, slow | -18.11 | -0.276 |
| 3 | as 2, with MDVN W 40 | 1809 Ω, code 11 | 201 Ω | 1870 Ω, slow | -9.64 | -0.173 |

In attempt 1 a fivefold width took the gate at code 12 only from 1618 to 746 Ω. Near 1 V the standard PMOS, whose body sits at vdd, is close to its threshold at ss and -40 °C. Scaling the PMOS's share of the two points with width, it would need about W 900 to bring code 12 to 2 kΩ, with eleven times its junction and overlap at vctrl. The lvt PMOS of attempt 2 (L 0.35 is its minimum) has the gate drive that the standard one lacks, and no corner goes above 1850 Ω. Its gate, however, has 2.3 times the area, and the dip at the release, which MDVN's falling gate sets, grew from -14.8 to -18.1 mV. An inv_4 for MDVP's gate brought that only to -16.5 mV, which points to MDVP's later edge, and MDVP at W 60 gave -17.9 mV with a step of -0.293 mV (the same bench at tt). We did not read the gate's edge itself. In attempt 3 the lvt PMOS takes over the upper codes, so MDVN is needed only at the low ones, where it has up to 1.3 V of gate drive. At W 40 its gate's overlap and channel charge are halved, and the dip falls to -9.6 mV.

## Fix

The design keeps attempt 3: MDVN lvt W 40, L 0.15, and MDVP lvt W 80, L 0.35, with MDVP's gate still on its own inv_2. The gate now puts 29 fF less at vctrl. An AC deck with the lpf and its bias alone, preset low, vcp held at 0.85 V and 1 A driven into vctrl gives 2445.2 fF against 2474.1 fF before (100 kHz to 10 MHz, `signoff sim`, tt, schematic). Each C3 unit was therefore trimmed from 23.82 to 23.97 µm, which gives 2474.0 fF in the same deck. At the other corners the parameter script's C3 with its loads (lpf_c3) moved by 0.05 to 0.07 % (the model parameter note).

Output resistance per code, from the same copy of the preset deck on the final lpf (`signoff sim`, schematic with wire loads), in Ω:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1526 | 1526 | 1525 | 1525 | 1524 | 1524 | 1524 | 1524 | 1525 | 1527 | 1532 | 1539 | 1546 | 1546 | 1537 | 1483 |
| slow | 1836 | 1837 | 1837 | 1837 | 1838 | 1839 | 1840 | 1843 | 1848 | 1854 | 1862 | 1869 | 1870 | 1863 | 1848 | 1770 |
| fast | 1269 | 1268 | 1267 | 1266 | 1265 | 1263 | 1262 | 1261 | 1260 | 1259 | 1259 | 1260 | 1264 | 1268 | 1268 | 1231 |
| slow_cold | 1674 | 1673 | 1673 | 1674 | 1675 | 1678 | 1683 | 1692 | 1710 | 1743 | 1789 | 1809 | 1785 | 1751 | 1720 | 1645 |
| fast_hot | 1402 | 1401 | 1400 | 1399 | 1399 | 1398 | 1398 | 1397 | 1398 | 1398 | 1399 | 1401 | 1403 | 1402 | 1396 | 1342 |

The largest figure is 1870 Ω (slow, code 12), and the gate adds at most 201 Ω (slow_cold, code 11). At code 0 the narrower MDVN adds 10 to 22 Ω to what the gate gave before. The parameter files that `make params` wrote on the same lpf give these figures to 0.01 Ω.

`make bench-lpf-release CORNER=X` on the final lpf, schematic:

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| release_peak_mv | -9.64 | -8.23 | -10.34 | -9.32 | -10.15 |
| release_peak_mv before | -14.76 | -13.91 | -15.02 | -13.26 | -18.88 |
| release_step_mv (200 ns) | 0.270 | 0.546 | 0.073 | 0.237 | 0.188 |
| release_step_1us_mv | -0.173 | -0.168 | -0.183 | -0.148 | -0.137 |
| release_step_1us_mv before | -0.274 | -0.266 | -0.319 | -0.180 | -0.334 |
| release_charge_pc | -0.074 | -0.081 | -0.069 | -0.071 | -0.052 |
| release_area_mv_ns | -224 | -150 | -218 | -399 | -9 |

The dip and the step at 1 µs are smaller at every corner, and so is the area, which was -544 to -610 mV·ns before. The step at 200 ns is larger than before at four corners (0.108, 0.296, 0.155 and -0.044 mV at tt, slow, slow_cold and fast_hot), most at slow, and it settles to the step at 1 µs. We did not trace that part. Boost's step is unchanged to 0.1 mV.

`make bench-lpf-preset CORNER=X` on the final lpf, schematic:

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| code8_error_mv | -1.61 | -1.45 | -2.85 | -2.07 | -4.10 |
| isrc_ua | 398.1 | 331.6 | 478.4 | 363.1 | 434.1 |
| isnk_ua | 393.0 | 329.0 | 472.1 | 358.2 | 430.7 |
| rout_ohm | 1525 | 1848 | 1260 | 1710 | 1398 |
| ileak_na | 0.0021 | 0.58 | 0.0022 | 0.0014 | 0.84 |

The levels of every code are those of the preset levels note to the digits shown there.

## Status

Closed. The output resistance is 2 kΩ or less at every code at tt, slow, fast, slow_cold and fast_hot. The parameter files of the five corners were remade with `make params CORNER=X` on this lpf, so the models read the new resistance.
