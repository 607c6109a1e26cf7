# Preset levels

The preset level is a tap of a resistor string across vdd, so it is a fixed fraction of the supply at every process corner and temperature. The driver is the one that was there before, 16 PMOS units into RSH, and a servo sets its gate so that a replica of it sits at the selected tap.

## Design

The string has 72 high_po units (W 2, L 5, about 1 kOhm each). Code c is the tap 18 + 2c units up, so it gives (0.45 + 0.05 c) x vdd / 1.8 for c = 0 to 14. Code 15 is the window's high end and sits half a unit higher than an integer tap, at 51.5 units, where two pairs of units in parallel meet. It gives 1.2875 V x vdd / 1.8, which is 1.223 V at 1.71 V. Every segment is made of the same unit, so the levels are ratios of like resistors.

A PMOS switch (W 80, L 0.35) connects the top of the string to vdd only while preset is high. Out of preset the string carries no current and its taps rest at vss, which saves 20 to 31 uA and keeps the string's noise off the loop in lock. The amplifier's bias is parked off at the same time.

A binary tree of minimum transmission gates, four levels deep and driven by plev[3:0] and their complements, passes the selected tap to a gate. Its resistance carries no DC current, so it does not move the level.

The servo is a folded cascode with a native input pair, because the taps run from 0.43 V (code 0 at 1.71 V) to 1.35 V (code 15 at 1.89 V). It drives pdg, the gate of the driver, so that a replica of two driver units into eight RSH units in series (node r) sits at the tap. The driver, 16 units into RSH, then gives the same level at vctrl by ratio. RSH is built as 4 x 4 units to match the replica's resistors. The amplifier never sits on the filter, and the driver's output resistance is RSH, as before. The amplifier runs a 60 uA tail and draws about 0.25 mA by its mirror ratios at tt, and the replica takes one eighth of the driver's current, all only while preset is high.

The driver and RSH sit on their own node, drv, which reaches vctrl through a transmission gate (MDVN, lvt W 40, L 0.15, and MDVP, lvt W 80, L 0.35). The gate opens on the falling edge of preset, and MSH and the node A switches open one kit delay cell (dlygate4sd3_1) later, so the driver's turn-off moves drv and not the filter. The failure note on the preset release gives the reasons and the release figures. No DC current flows through the gate, so the levels are those of the driver. Its resistance adds 20 to 201 ohm to the output resistance over every code and corner, most near 1 V, where the lvt PMOS carries the gate (see the failure note on the release gate's resistance).

The gate puts 195 fF less at vctrl than the driver's drains and RSH did, so each C3 unit is 23.97 um. An AC deck that drives vctrl with vcp held gives 2474.0 fF at 100 kHz to 10 MHz, against 2474.1 fF with the first release gate (C3 units of 23.82 um), 2473.4 fF with the driver on vctrl and 2474.3 fF for the lpf before the tap string (`signoff sim`, tt, schematic).

## Levels at the corners

`make bench-lpf-preset CORNER=X`, schematic with wire loads. The target is (0.45 + 0.05 c) x vdd / 1.8, 1.2875 V x vdd / 1.8 for code 15.

| code | tt (mV) | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 0 | 449.18 | 426.90 | 470.98 | 426.19 | 425.48 |
| 1 | 499.07 | 474.29 | 523.31 | 473.60 | 472.72 |
| 2 | 548.98 | 521.68 | 575.64 | 521.01 | 519.96 |
| 3 | 598.88 | 569.08 | 627.98 | 568.41 | 567.21 |
| 4 | 648.78 | 616.47 | 680.31 | 615.82 | 614.45 |
| 5 | 698.68 | 663.87 | 732.65 | 663.22 | 661.70 |
| 6 | 748.59 | 711.26 | 784.98 | 710.63 | 708.93 |
| 7 | 798.49 | 758.66 | 837.32 | 758.03 | 756.17 |
| 8 | 848.39 | 806.05 | 889.65 | 805.43 | 803.40 |
| 9 | 898.29 | 853.45 | 941.99 | 852.83 | 850.63 |
| 10 | 948.18 | 900.84 | 994.32 | 900.23 | 897.86 |
| 11 | 998.08 | 948.22 | 1046.7 | 947.63 | 945.08 |
| 12 | 1048.0 | 995.61 | 1099.0 | 995.03 | 992.30 |
| 13 | 1097.9 | 1043.0 | 1151.3 | 1042.4 | 1039.5 |
| 14 | 1147.8 | 1090.4 | 1203.7 | 1089.8 | 1086.7 |
| 15 | 1284.9 | 1220.7 | 1347.6 | 1220.1 | 1215.6 |

| figure | tt | slow | fast | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|---|
| code 8 error (code8_error_mv) | -1.61 | -1.45 | -2.85 | -2.07 | -4.10 | within ±30 mV |
| worst code 0 to 14 (code_error_max_mv) | -2.25 | -2.12 | -3.85 | -2.69 | -5.76 | |
| code 1 (plev1_mv), vdd 1.71 V | | 474.3 | | 473.6 | 472.7 | 500 mV or lower |
| code 15 (plev15_mv), vdd 1.71 V | | 1220.7 | | 1220.1 | 1215.6 | 1200 mV or higher |
| step between codes (step_min_mv to step_max_mv) | 49.89 to 49.90 | 47.38 to 47.40 | 52.33 to 52.34 | 47.39 to 47.41 | 47.22 to 47.25 | |
| source at code 8, 0.6 V below (isrc_ua) | 398.1 | 331.6 | 478.4 | 363.1 | 434.1 | 300 uA or more |
| sink at code 8, 0.6 V above (isnk_ua) | 393.0 | 329.0 | 472.1 | 358.2 | 430.7 | 300 uA or more |
| output resistance at code 8 (rout_ohm) | 1525 | 1848 | 1260 | 1710 | 1398 | 2 kOhm or less |
| string current in preset (string_ua) | 24.7 | 19.7 | 30.8 | 21.2 | 25.9 | |
| string current out of preset (string_off_na) | 1.1e-6 | 0.008 | 4.9e-11 | 8.8e-12 | 0.022 | |
| idle leakage into vctrl (ileak_na) | 0.0021 | 0.58 | 0.0022 | 0.0014 | 0.84 | |

The two other crossings in benches/corners.toml give code 8 errors of -2.30 mV at slow_lowrc and -2.11 mV at fast_highrc, and code 15 at 1219.2 mV at slow_lowrc, where vdd is 1.71 V (same bench).

The loop's configuration (signoff/empress.toml) runs the same deck at tt, slow and fast and judges three of these figures in its rows. The runs below are `signoff sim signoff/empress.toml preset --corner X`, schematic, and give the figures of the table above to the digits shown.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| preset_code8 | code8_error_mv | within ±30 mV | -1.61 | -1.45 | -2.85 |
| preset_low | plev0_mv | 500 mV or lower | 449.2 | 426.9 | 471.0 |
| preset_high | plev15_mv | 1200 mV or higher | 1284.9 | 1220.7 | 1347.6 |

Every row is met. The three corners cover both ends of the supply, with code 0 at 1.89 V (fast) and code 15 at 1.71 V (slow). Code 15 is lowest at fast_hot (1215.6 mV), which the loop's configuration does not run. Each run took 19 to 27 CPU-seconds.

The errors are negative at every code because the string's top switch drops 0.13 % of vdd and the replica runs a little below the driver. For comparison, the code-current generator that this replaces gave 850.9, 1097.4, 729.1, 566.5 and 1333.7 mV at code 8 at the same five corners (the preset bench as it stood at commit 382c435, schematic). With the driver directly on vctrl (commit 17a0ed3) the same bench gave the levels within 0.15 mV of those above, a source and sink current of 338.3 and 348.2 uA and 1764 ohm at slow, and an idle leakage of 1.68 and 1.77 nA at slow and fast_hot. The release switches stack a second off device in the leakage path.

Over mismatch, 40 samples at tt (`signoff sim benches/lpf.toml preset --samples 40 -j 2`, schematic) give a sigma of 6.11 mV at code 8 (from -13.9 to +8.3 mV) and 7.33 mV at code 15. The ratio between the driver and its replica sets most of it; see the failure note on the preset's mismatch. Three sigma at code 15 is 22 mV, more than the 15.6 mV by which code 15 clears 1.2 V at fast_hot, so a part at that corner can preset the window's high end a few millivolts low.

## Servo

`make bench-lpf-servo CORNER=X` steps plev0 at code 8 up and back, one code each way, and watches the replica node r (schematic). The release switches leave every figure below unchanged to the digits shown, and so does the resized gate at tt and slow_cold.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| step (servo_up_mv) | 49.9 | 47.4 | 52.4 | 47.4 | 47.3 |
| overshoot up, down (%) | 6.4, 5.6 | 5.2, 4.5 | 7.8, 5.6 | 0.02, 0.01 | 6.3, 5.3 |
| settling to 0.5 mV up, down (ns) | 63, 63 | 78, 78 | 49, 48 | 126, 64 | 52, 52 |

An overshoot under 8 % puts the phase margin near 60 degrees or more. vctrl itself follows with the time constant of RSH and the filter, as it did before.

## Power-up

`make bench-lpf-powerup CORNER=X`, lpf with its bias from power-up, preset high at code 8, schematic. The limit on t_vctrl_5mv_ns is 1300 ns, the preset's own 32-cycle step before the first count.

| corner | t_vctrl_5mv_ns | t_a_10mv_ns | first release gate (t_vctrl_5mv_ns) | driver on vctrl (t_vctrl_5mv_ns, commit 17a0ed3) | code-current generator (commit 382c435) |
|---|---|---|---|---|---|
| tt | 606.2 | 568.2 | 630.2 | 622.2 | 636.9 |
| slow | 724.2 | 668.2 | 746.2 | 732.2 | 794.2 |
| slow_cold | 846.4 | 806.4 | 880.4 | 868.4 | 780.4 |

At slow_cold the servo waits for the bias, which starts about 0.45 us after en, so vctrl settles 66 ns later than with the code-current generator. It is still 450 ns inside the limit. The resized release gate settles vctrl 22 to 34 ns sooner than the first one, and we did not trace why.

## Other lpf benches at tt

Schematic, `make bench-lpf-BENCH CORNER=tt` (mismatch through `signoff sim benches/lpf.toml mismatch --corner tt -j 2`): the code-current generator at commit 382c435, the tap string with the driver on vctrl at commit 17a0ed3, the driver behind the first release switches, and the resized release gate with C3 units of 23.97 um.

| figure | commit 382c435 | commit 17a0ed3 | release switches | resized gate |
|---|---|---|---|---|
| ac: ceff_10k_pf, ceff_1m_pf | 418.99, 314.19 | 418.99, 314.05 | 418.99, 314.05 | 418.99, 314.05 |
| ac: ceff_3m_pf, ceff_10m_pf | 123.66, 18.384 | 122.92, 18.648 | 122.92, 18.648 | 122.92, 18.648 |
| ac: rtot_1m_ohm, mirror_pole_mhz | 4000.1, 0.820 | 4000.4, 0.820 | 4000.4, 0.820 | 4000.4, 0.820 |
| ac: zerr_1m_pct | 3.8025 | 3.8051 | 3.8069 | 3.8067 |
| compliance: di_window_pct, imbalance_pct, rout_a_mohm | 0.0407, 0.0313, 40.108 | 0.0407, 0.0313, 40.108 | 0.0406, 0.0314, 40.134 | 0.0406, 0.0314, 40.134 |
| pulse: b_exc_pos_10n_mv, b_exc_neg_10n_mv | 74.987, 127.46 | 75.034, 127.52 | 75.034, 127.51 | 75.022, 127.51 |
| pulse: b_exc_pos_1u_mv, b_exc_neg_1u_mv | 131.50, 563.28 | 131.47, 563.13 | 131.48, 563.08 | 131.47, 563.12 |
| pulse: b_rec_neg_1u_ns, b_rec_neg_1u_boost_ns | 468.1, 198.1 | 466.1, 196.1 | 466.1, 196.1 | 466.1, 196.1 |
| mismatch: voff_mv sigma, 40 samples (row lpf_offset_sigma, at most 0.45) | 0.3687 | 0.3678 | 0.3681 | not run |

The mismatch run was not repeated for the resized gate, which is off in lock and outside the multiplier.

The small moves in ceff_3m_pf, ceff_10m_pf and the 10 ns pulses come from the benches' shared 1 kOhm source on the low controls (preset, boost, plev2 to plev0), which now carries the selector's gates. With that source at 1 Ohm, the ac and pulse decks give the same figures before and after (ceff_3m_pf 122.92 both, b_exc_pos_10n_mv 75.02 both; `signoff sim`, tt, schematic). The filter seen from vcp and vctrl is unchanged.
