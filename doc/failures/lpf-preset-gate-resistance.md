# lpf: the release gate raises the preset's output resistance at slow_cold

The preset driver reaches vctrl through the release gate (MDVN, lvt W 80, and MDVP, W 80, both L 0.15), which is on while preset is high. Its resistance is in series with RSH, so it adds to the driver's output resistance, which must stay at 2 kΩ or less.

## Symptom

`make params CORNER=slow_cold` (schematic with wire loads) gives the preset's output resistance per code from vctrl forced 10 mV either side of the level. Up to code 10 it stays under 1.8 kΩ, but codes 11 to 14 give 2167, 3220, 3338 and 2444 Ω. Code 15 falls back to 1744 Ω. At the other corners the largest figure is 1868 Ω (slow, code 12).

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

The driver itself stays near RSH, and the gate's resistance peaks near 1 V. There the lvt NMOS has 0.67 V of gate drive and the PMOS 1.04 V, both weak at ss and -40 °C (we did not read the devices' operating points). The gate was sized at code 8, where it adds 18 to 56 Ω at the five corners.

## Status

Open. The models take the resistance per code from the parameter file, so the logic bench sees it. A wider MDVP could lower the peak, but it moves the release step that the note on the preset release tuned, so it is left to the filter's design.
