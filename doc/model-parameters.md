# Model parameters

The real-number models in model/ read one parameter file a corner, tests/cases/params_CORNER.txt. `make params CORNER=X` writes it through `signoff sim benches/params.toml params`, which runs benches/params.py on the schematic netlists with wire loads. Each block is simulated alone or with its next stage as the load: the ring through the V2I into the output buffer at 16 bands and three vctrl points, the V2I's transfer and its I_fix filter, the pump at every code on the V2I's iref, the filter's elements and preset driver, the detector's reset overlap and late thresholds, the divider's first edge and delay at N = 16, 23 and 30, and the bias start-up. Every deck whose figures rest on the V2I's operating point counts the analyses that left the V2I off its true point, and is run again from another start when one did.

The files were remade at five corners on the current circuits: the pump's reference from the V2I's itail replica, the preset levels from the tap string, and the MMD that resets to the end of a cycle. The first line of each file names the command.

| corner | process, vdd, temperature | transistor CPU (2 runs at once) |
|---|---|---|
| tt | tt, 1.8 V, 27 °C | 480 s |
| slow | ss, 1.71 V, 125 °C | 348 s |
| fast | ff, 1.89 V, -40 °C | 645 s |
| slow_cold | ss, 1.71 V, -40 °C | 395 s |
| fast_hot | ff, 1.71 V, 125 °C | 400 s |

fast_hot is new. The logic bench uses it for the held band from fast.

## What moved

The table gives the figures that changed, as old → new, against the files that the models used before (commit b90c0d1). fast_hot has no old file. All figures are schematic with wire loads, from `make params CORNER=X` at commit bcf4159.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pump k at code 5 (cp_k_5) | 1.3446 → 1.3177 | 1.7001 → 1.3042 | 1.1046 → 1.3364 | 1.0384 → 1.2715 | 1.3435 |
| pump k, codes 0 to 15 | 1.307 to 1.329 | 1.290 to 1.316 | 1.327 to 1.347 | 1.260 to 1.283 | 1.324 to 1.358 |
| pump mismatch at code 7 (cp_mismatch), % | -0.198 → -0.215 | -0.204 → -0.470 | 0.010 → 0.071 | -0.470 → -0.365 | -0.148 |
| preset level, code 0, mV | 460.6 → 449.2 | 600.7 → 426.9 | 393.0 → 471.0 | 305.0 → 426.2 | 425.5 |
| preset level, code 8, mV | 850.9 → 848.4 | 1097.4 → 806.1 | 729.1 → 889.7 | 566.5 → 805.4 | 803.4 |
| preset level, code 15, mV | 1175.7 → 1284.9 | 1433.0 → 1220.7 | 1013.3 → 1347.6 | 788.7 → 1220.1 | 1215.6 |
| preset output resistance, code 8, Ω | 1475 → 1507 | 1713 → 1820 | 1239 → 1248 | 1640 → 1671 | 1378 |
| preset output resistance, code 15, Ω | 1433 → 1491 | 805 → 1758 | 1221 → 1247 | 1625 → 1744 | 1325 |
| preset sink 0.6 V above code 8, µA | 413.2 → 393.8 | 883.9 → 332.6 | 487.2 → 470.3 | 367.6 → 354.7 | 436.8 |
| divider first edge, base and per N | 17, 0 → 1, 1 | 17, 0 → 1, 1 | 17, 0 → 1, 1 | 17, 0 → 1, 1 | 1, 1 |
| divider clock to fb (mmd_delay), ps | 109 → 205 | 148 → 274 | 81 → 160 | 152 → 279 | 192 |
| bias start delay, ns | 165 → 150 | 184 → 170 | 137 → 125 | 287 → 262 | 112 |

The pump's k is the pump current over itail × (8 + code)/15. With the pump's reference taken from the V2I's own itail, it now stays within 1.26 to 1.36 over every code and corner, where it ran from 1.04 at slow_cold to 1.70 at slow on the bias reference. The pump current follows itail at every corner.

The preset levels are now (0.45 + 0.05 c) × vdd / 1.8 within 4.4 mV (7.5 mV at fast_hot), with code 15 at 1.2875 V × vdd / 1.8. They agree with the preset bench to 0.1 mV. The old levels came from the code-current generator and moved by up to 0.3 V between corners. The output resistance is RSH with the release gate in series. With the first release gate it was 1.25 to 1.87 kΩ at every code, except at slow_cold, where the gate took codes 11 to 14 to 2.17 to 3.34 kΩ (see the failure note on the release gate's resistance). The resized gate is in the section below.

The divider now launches its first fb edge on clock edge N + 1, counted from the first one after release, at every ratio and corner. Before the MMD's reset was mended it was edge 17 at every ratio. The clock to fb delay nearly doubled, because fb comes from the modulus flop through two inverters instead of the retimer.

The bias, which no longer has a pump output (ib_cp), starts 12 to 25 ns earlier and settles with a shorter time constant.

## The resized release gate

The five files were remade once more with `make params CORNER=X` after the release gate was resized (MDVN lvt W 40, MDVP lvt W 80 and L 0.35, C3 units of 23.97 µm), schematic with wire loads. The transistor CPU was 475, 368, 622, 400 and 412 s at tt, slow, fast, slow_cold and fast_hot. Only the preset driver's figures and C3 moved, and every other figure agrees with the files before within 0.01 %.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| largest preset output resistance, Ω (code) | 1575 (13) → 1546 (13) | 1868 (12) → 1870 (12) | 1297 (14) → 1269 (0) | 3338 (13) → 1809 (11) | 1385 (0) → 1403 (12) |
| smallest preset output resistance, Ω | 1491 → 1483 | 1758 → 1770 | 1247 → 1231 | 1656 → 1645 | 1325 → 1342 |
| preset source at code 8, µA | 401.4 → 398.1 | 334.9 → 331.6 | 481.9 → 478.4 | 365.5 → 363.1 | 438.9 → 434.1 |
| preset sink at code 8, µA | 393.8 → 393.0 | 332.6 → 329.0 | 470.3 → 472.1 | 354.7 → 358.2 | 436.8 → 430.7 |
| C3 with its loads (lpf_c3), pF | 2.4746 → 2.4745 | 2.7697 → 2.7711 | 2.1949 → 2.1937 | 2.7660 → 2.7677 | 2.1996 → 2.1982 |

The output resistance is now 1.23 to 1.87 kΩ at every code and corner.

## What did not move

The ring's bands (every ring_f and ring_itail) and the V2I fit (I_fix, Vgs, R_v2i, I_max and the I_fix filter's time constant) agree with the old files within 0.007 % at every corner, and the output buffer's delay is unchanged. mon's lag moved by 8 ps at fast and 21 ps at slow_cold.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| band 0 at vctrl 0.5 V, MHz | 265.7 | 201.2 | 384.4 | 183.2 | 411.9 |
| band 8 at vctrl 0.85 V, MHz | 543.1 | 414.2 | 758.0 | 416.0 | 741.9 |
| band 15 at vctrl 1.2 V, MHz | 1267.7 | 986.3 | 1686.0 | 995.3 | 1525.8 |
| V2I I_fix, µA | 61.21 | 57.81 | 71.92 | 49.39 | 87.66 |
| V2I Vgs, mV | 90.1 | 67.6 | 91.6 | 147.8 | 45.2 |
| V2I R_v2i, kΩ | 14.33 | 19.13 | 11.06 | 14.25 | 14.98 |
| V2I itail at vdd, µA | 181.2 | 142.1 | 237.9 | 161.5 | 195.7 |
| I_fix filter time constant, µs | 18.99 | 21.49 | 16.34 | 22.03 | 15.99 |

Note that band 0 at vctrl 0.5 V runs at 411.9 MHz at fast_hot, so N = 16 needs vctrl below 0.5 V there.

Through signoff the xhigh_po body has no temperature coefficient, so the V2I and filter figures at slow_cold, slow and fast_hot carry none either. The plain models note gives the size of that error.
