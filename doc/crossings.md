# Crossings

CI judges every bench at three corners: tt, slow (ss, 1.71 V, 125 °C, high resistors and capacitors) and fast (ff, 1.89 V, -40 °C, low resistors and capacitors). They pair slow transistors with heat and with slow passives, and fast ones with cold and fast passives, so each corner pushes the circuit one way. The specification's ranges (1.8 V ± 5 %, -40 to 125 °C) also allow the crossings below, where process and temperature or transistors and passives pull against each other. We run each leaf block's shortest bench that judges it once at these four corners, outside CI, and keep the figures here.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 °C | high |
| fast_hot | ff | 1.71 V | 125 °C | low |
| slow_lowrc | ss | 1.71 V | 125 °C | low |
| fast_highrc | ff | 1.89 V | -40 °C | high |

The corners live in benches/corners.toml, which every block's bench configuration includes, so `make bench-BLOCK-BENCH CORNER=slow_cold` runs any block bench at a crossing.

Every figure on this page is schematic with estimated wire loads, from one whole run of `make crossings` on the circuits of commit 07f169f, unless a line says otherwise. That run came after the V2I's tail path was scaled to ten units and the ring's tail diode widened (failure note 'Jitter: noise in the ring's tail current'). The page was first written from a `make crossings-blocks` run on the circuits before that change, called the earlier run below, and a line under each table says where a figure moved from it by more than its rounding. Through signoff the xhigh_po body has no temperature coefficient (the note 'Plain models over temperature'), so the figures at -40 and 125 °C that rest on the bias, V2I and filter resistors carry none either.

## The run

`make crossings` runs every block bench below at the four corners, then the model bench at slow_cold and fast_hot. `make crossings-blocks` runs the block part alone. Runs go two at a time, each named BLOCK-BENCH-CORNER, with its log in build/crossings/ and signoff's own folder in build/crossings/runs/. One line a run gives the verdict:

- pass, when every row of the bench is met, or when a bench with no locked row printed its figures;
- MISSED, with the rows that were missed or not measured;
- FAILED, when the run printed no figures or signoff sim stopped for another reason.

The target exits non-zero when any run did not pass. Its configuration, benches/crossings.toml, includes the loop's configuration for the benches that carry locked rows (bands, pfd, preset and gain, with their rows) and benches/corners.toml for the crossing corners, and adds the leaf benches with no locked row and the model bench.

| block | bench (deck) | why this one |
|---|---|---|
| bias | start (bias_start.sp) | No locked row. It starts the bias from a supply ramp and from en and checks its output copies, which is the plan's budget (settles under 1 µs, under 0.3 mW, starts at every corner). bias_temp sweeps temperature at one process, which the crossings already do. |
| pfd | pfd (pfd_timing.sp) | It carries the detector's seven locked rows (the late flag and the pump held off with en low) and the reset overlap. pfd_late is a little shorter but judges no row. |
| cp | gain (cp_gain.sp, bands 0, 8 and 15) | The only bench with the pump's rows (gain_ratio_min, gain_ratio_max, icp_floor), run as the loop's configuration runs it. The match and pulse benches are shorter but judge no row. |
| lpf | preset (lpf_preset.sp) | The filter's three locked rows (preset_code8, preset_low, preset_high), in 20 s. |
| v2i | v2i (ring_v2i.sp) | No locked row. The V2I's own bench: transfer across the window, clamp, iref ratio, bias filter, settling and the case with no bias. Its share of the loop gain is judged in the gain bench. |
| ring | bands (ring_bands.sp) | band_low, band_high and band_overlap. |
| outbuf | drive (outbuf_drive.sp) | No locked row, and the block's only bench: edges, duty cycle, power, mon at f/8 and the highest rate of the divide-by-8. |
| div23 | ratio (div_ratio.sp) | No locked row. Four cells as the MMD, dividing by 16, 23, 31 and 30 and giving the first fb edge N clock edges after release, which the loop's count rows rest on. It is shorter than the fmax bench. |

## Verdicts

| block | slow_cold | fast_hot | slow_lowrc | fast_highrc |
|---|---|---|---|---|
| bias | pass | pass | pass | pass |
| pfd | pass | pass | pass | pass |
| cp | MISSED gain_ratio_max, icp_floor | FAILED, no figures (pass with the mended deck) | MISSED gain_ratio_min, icp_floor | MISSED gain_ratio_max, icp_floor |
| lpf | pass | pass | pass | pass |
| v2i | pass | pass | pass | pass |
| ring | pass | MISSED band_low | pass | pass |
| outbuf | pass | pass | pass | pass |
| div23 | pass | pass | pass | pass |
| model | MISSED bw_high, bw_high_typical | pass | not run | not run |

28 of the 34 runs passed. Three of the plan's budgets and checks, which no row judges, are missed too: the detector's reset overlap at slow_cold and fast_hot, the V2I's current with no bias at fast_hot, and the divide-by-8's rate at slow_cold with the bench's smallest input swing, which holds with the swing that the ring gives. Each miss is described under its block, and each one that is open has a failure note.

## bias

Start-up from a supply ramp and from en, with the consumers' diodes as loads. Both outputs are copies of one current, so ib_lpf_ua and ib_v2i_ua are equal.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| ib_lpf_ua | 6.731 | 16.39 | 16.11 | 6.923 |  |
| ib_v2i_ua | 6.731 | 16.39 | 16.11 | 6.923 |  |
| ib_off_na | 0.007162 | 23.75 | 0.76 | 0.006965 |  |
| settle_ns | 427 | 293 | 344 | 292 | budget: under 1000 |
| settle_ramp_ns | 184.5 | 33.5 | 128.5 | 63.5 |  |
| power_uw | 46.73 | 113 | 110.8 | 53.81 | budget: under 300 |
| kick_vgs_mv | -695.4 | -651.6 | -682.8 | -661.1 |  |
| compliance_pct | 0.2563 | 0.2106 | 0.1764 | 0.2321 |  |

The bias starts and settles within 427 ns at every crossing. Its current runs from 6.73 µA at slow_cold to 16.39 µA at fast_hot, × 2.4, which is the spread that the pump's replica of itail and the tap-string preset were built to avoid. ib_off_na is the leakage with en low, 23.7 nA at fast_hot.

No figure moved from the earlier run.

## pfd

The detector with the pump as its load, the clocks through 50 Ω and a kit buffer each.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| reset_ps | 459.6 | 244.8 | 333.6 | 281.7 | budget: 250 to 400 |
| up_0_ps | 480.9 | 262.7 | 353.9 | 298.7 |  |
| dn_0_ps | 479.3 | 261.2 | 353 | 296.7 |  |
| up_lag30_ps | 502.4 | 286.1 | 377.3 | 324.6 |  |
| dn_lag30_ps | 470.8 | 253.3 | 343.2 | 287.1 |  |
| up_lead30_ps | 472.6 | 253 | 343.7 | 289.4 |  |
| dn_lead30_ps | 501 | 285 | 373.7 | 318.6 |  |
| up_lag100_ps | 572.8 | 358.1 | 446.2 | 393.4 |  |
| dn_lag100_ps | 467.9 | 250.6 | 338.9 | 286.5 |  |
| up_lead100_ps | 468.7 | 250.3 | 339.4 | 288 |  |
| dn_lead100_ps | 571.2 | 353.9 | 442.4 | 389.5 |  |
| up_lag1000_ps | 1477.3 | 1260.5 | 1351.3 | 1293.7 |  |
| dn_lag1000_ps | 469.9 | 251.4 | 341.8 | 287.3 |  |
| up_lead1000_ps | 471 | 251 | 342.1 | 290.5 |  |
| dn_lead1000_ps | 1475.4 | 1255.2 | 1346.3 | 1290.2 |  |
| skew_up_rise_ps | -12.1 | -4.5 | -1.9 | -8.1 |  |
| skew_up_fall_ps | 18.1 | -5.7 | -1.4 | 6.2 |  |
| skew_dn_rise_ps | -11.6 | -5.6 | -4.7 | -7.9 |  |
| skew_dn_fall_ps | 13.1 | -7.3 | -3.7 | 1.6 |  |
| late_lag3 | 1 | 1 | 1 | 1 | late_lag: at least 1 |
| late_lead3 | 1 | 1 | 1 | 1 | late_lead: at least 1 |
| late_lag1 | 0 | 0 | 0 | 0 | late_quiet_lag: at most 0 |
| late_lead1 | 0 | 0 | 0 | 0 | late_quiet_lead: at most 0 |
| late_lead5 | 1 | 1 | 1 | 1 | late_constant_lead: at least 1 |
| late_lag3_rise_ns | 3.497 | 3.326 | 3.473 | 3.278 |  |
| late_lead3_rise_ns | 0.4943 | 0.322 | 0.4679 | 0.2763 |  |
| en_low_up_max_mv | 0.02251 | 0.2798 | 0.03278 | 0.04496 | pump_off_up: at most 50 |
| en_low_dn_max_mv | 0.02305 | 0.2888 | 0.03729 | 0.05269 | pump_off_dn: at most 50 |
| en_first_up_ns | 0.8441 | 0.6371 | 0.8836 | 0.519 |  |
| en_release_ps | 1027.7 | 1015.8 | 1427.6 | 603.9 |  |

Every locked row is met at all four corners. The reset overlap (reset_ps) is 459.6 ps at slow_cold and 244.8 ps at fast_hot, outside the plan's 250 to 400 ps at both ends. The ramp that sets it is a weak PMOS whose current rises with temperature at its low overdrive. The locked corners set temperature against process, and the crossings set them together (failure note 'pfd: reset overlap at the temperature crossings'). It stays above zero, so there is no dead zone. The difference of the pulse widths is 101.5 to 107.5 ps at a 100 ps offset and 999.7 to 1009.5 ps at 1 ns, lag or lead, at every crossing, so the gain stays linear through zero.

No figure moved from the earlier run.

## cp

The gain bench with the V2I, ring, output buffer and filter around the pump, at the table's codes for bands 0, 8 and 15.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| r_ohm | 4622 | 3413.7 | 3377.6 | 4701 |  |
| rexp_ohm | 2034.5 | 1504.6 | 1504.6 | 2041.8 |  |
| rmult_ohm | 2587.4 | 1909.1 | 1873 | 2659.2 |  |
| icp_code7_ua | 124.5 | 189.4 | 157.1 | 159.1 |  |
| code_b00 | 4 | 4 | 4 | 4 |  |
| kvco_b00 | 0.5147 | 0.2635 | 0.3127 | 0.4301 |  |
| icp_b00_ua | 99.89 | 152.2 | 126.1 | 127.6 |  |
| icp_low_b00_ua | 75.86 | 127.6 | 105.2 | 99.36 |  |
| gain_b00 | 0.2376 | 0.1369 | 0.1331 | 0.2579 |  |
| ratio_b00 | 1.278 | 0.7362 | 0.7159 | 1.387 |  |
| code_b08 | 5 | 5 | 5 | 5 |  |
| kvco_b08 | 0.3814 | 0.2562 | 0.2473 | 0.4098 |  |
| icp_b08_ua | 108.1 | 164.7 | 136.4 | 138.1 |  |
| icp_low_b08_ua | 82.09 | 138 | 113.9 | 107.6 |  |
| gain_b08 | 0.1906 | 0.144 | 0.1139 | 0.266 |  |
| ratio_b08 | 1.025 | 0.7744 | 0.6126 | 1.43 |  |
| code_b15 | 5 | 5 | 5 | 5 |  |
| kvco_b15 | 0.4434 | 0.2322 | 0.2269 | 0.3747 |  |
| icp_b15_ua | 108.1 | 164.7 | 136.4 | 138.1 |  |
| icp_low_b15_ua | 82.09 | 138 | 113.9 | 107.6 |  |
| gain_b15 | 0.2216 | 0.1305 | 0.1046 | 0.2432 |  |
| ratio_b15 | 1.191 | 0.7018 | 0.5621 | 1.308 |  |
| ratio_min | 1.025 | 0.7018 | 0.5621 | 1.308 | gain_ratio_min: at least 0.70 |
| ratio_max | 1.278 | 0.7744 | 0.7159 | 1.43 | gain_ratio_max: at most 1.27 |
| icp_low_min_ua | 75.86 | 127.6 | 105.2 | 99.36 | icp_floor: at least 120 |
| icp_top_max_ua | 177.3 | 226.8 | 190 | 235.9 |  |

The fast_hot column is not from the `make crossings` run. There the run stopped at the start of band 0's first transient (ngspice: time step too small at 0.1 ps) and printed no figures, so the three gain rows were unmeasured. The deck's holding inductors made that step fail, not the circuit (failure note 'cp gain bench: start at fast_hot'). The column is from the mended deck on the same circuits (`make build/crossings/cp-gain-fast_hot.verdict`, the same command that `make crossings` runs), which meets every row. With the mended deck, `signoff sim signoff/empress.toml gain --corner X` gives ratio 0.958 to 1.022, 0.761 to 0.898 and 1.056 to 1.121 and icp_low_min_ua 95.5, 84.3 and 117.8 at tt, slow and fast, the figures of the deck before the change but for ratio_max at tt (1.023 before), which moved by the bench's resolution on Kvco/f.

Three crossings miss a gain row (failure note 'cp: loop gain at the crossings'):

- slow_cold: band 0 at × 1.278, 0.6 % over the window, as in the Icp table's own runs;
- slow_lowrc: band 15 at × 0.562, 20 % under it;
- fast_highrc: band 8 at × 1.430, 12.6 % over it.

fast_hot meets the window with band 15 at × 0.702, 0.3 % inside it. The resistor crossings show that the loop gain follows R. The V2I's transconductance is set by its native tuning device more than by R_v2i, so R/R_v2i does not cancel the resistor corner. icp_floor is missed at slow_cold, slow_lowrc and fast_highrc, as at tt, slow and fast, and met at fast_hot.

Against the earlier run, R at slow_cold fell from 4631 to 4622 Ω (rexp_ohm 2041.8 to 2034.5 Ω), ratio_max from 1.282 to 1.278 and ratio_min from 1.030 to 1.025, with kvco_b15 up 0.6 %. At the other crossings every ratio moved by 0.24 % at most (fast_hot ratio_min 0.7026 to 0.7018) and every current by 0.18 % at most.

## lpf

The preset driver and its tap string, with the V2I's input device on vctrl.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| plev0_mv | 426.2 | 425.5 | 426.4 | 471.4 | preset_low: at most 500 |
| plev1_mv | 473.6 | 472.7 | 473.7 | 523.8 |  |
| plev2_mv | 521 | 520 | 521.1 | 576.2 |  |
| plev3_mv | 568.4 | 567.2 | 568.5 | 628.5 |  |
| plev4_mv | 615.8 | 614.5 | 615.8 | 680.9 |  |
| plev5_mv | 663.2 | 661.7 | 663.2 | 733.3 |  |
| plev6_mv | 710.6 | 708.9 | 710.5 | 785.6 |  |
| plev7_mv | 758 | 756.2 | 757.9 | 838 |  |
| plev8_mv | 805.4 | 803.4 | 805.2 | 890.4 |  |
| plev9_mv | 852.8 | 850.6 | 852.5 | 942.8 |  |
| plev10_mv | 900.2 | 897.9 | 899.9 | 995.1 |  |
| plev11_mv | 947.6 | 945.1 | 947.2 | 1047.5 |  |
| plev12_mv | 995 | 992.3 | 994.5 | 1099.9 |  |
| plev13_mv | 1042.4 | 1039.5 | 1041.8 | 1152.3 |  |
| plev14_mv | 1089.8 | 1086.7 | 1089.1 | 1204.6 |  |
| plev15_mv | 1220.1 | 1215.6 | 1219.2 | 1348.7 | preset_high: at least 1200 |
| code8_error_mv | -2.067 | -4.095 | -2.299 | -2.106 | preset_code8: -30 to 30 |
| code_error_max_mv | -2.69 | -5.76 | -3.36 | -2.86 |  |
| step_min_mv | 47.39 | 47.22 | 47.31 | 52.37 |  |
| step_max_mv | 47.41 | 47.24 | 47.36 | 52.38 |  |
| isrc_ua | 363.1 | 434.1 | 435.9 | 362.1 | budget: at least 300 |
| isnk_ua | 358.2 | 430.7 | 429.1 | 359.6 | budget: at least 300 |
| rout_ohm | 1709.8 | 1397.5 | 1416.4 | 1661 | budget: at most 2000 |
| string_ua | 21.24 | 25.89 | 26.17 | 23.23 |  |
| string_off_na | 8.784e-12 | 0.02208 | 0.007942 | 4.895e-11 |  |
| ileak_na | 0.001429 | 0.841 | 0.5763 | 0.002205 |  |

Every row is met. Code 15 is lowest at fast_hot (1215.6 mV), and code 8 is within 4.1 mV of 0.85 V × vdd / 1.8 at every crossing.

No figure moved from the earlier run.

## v2i

The V2I with the ring's tail mirror input and the pump's reference diode as loads.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| itail_lo_ua | 745.4 | 1181.9 | 1009.8 | 919.8 |  |
| itail_mid_ua | 982.9 | 1414.9 | 1213 | 1188.3 |  |
| itail_hi_ua | 1236 | 1648.7 | 1418.7 | 1472.7 |  |
| itail_top_ua | 1614.7 | 1959.5 | 1696.4 | 2051.6 |  |
| itune_lo_ua | 101.6 | 177.3 | 134.4 | 143.3 |  |
| iref_mid_ua | 8.27 | 12.31 | 10.3 | 10.32 |  |
| itail_per_iref_lo | 119.1 | 115 | 117.9 | 115.2 |  |
| itail_per_iref_mid | 118.8 | 115 | 117.7 | 115.2 |  |
| itail_per_iref_hi | 118.6 | 114.9 | 117.6 | 115.2 |  |
| itail_per_iref_top | 118.3 | 114.9 | 117.5 | 115.1 |  |
| clamp_ratio | 1.494 | 1.356 | 1.389 | 1.606 | budget: about 1.3 |
| kvi_per_v | 0.7187 | 0.4749 | 0.4854 | 0.6683 |  |
| fc_khz | 5.645 | 7.713 | 7.706 | 5.628 |  |
| fc_preset_mhz | 1.7 | 6.679 | 2.457 | 20.84 |  |
| settle_ns | 970.9 | 493.1 | 701.4 | 591.5 |  |
| ioff_ua | 1.554e-05 | 1545.4 | 0.4043 | 0.0001391 |  |
| false_points | 0 | 0 | 0 | 0 |  |

With bias, the V2I works at every crossing. itail / iref stays within 114.9 to 119.1, so the pump's replica holds, and no analysis ended off the true operating point (false_points). The clamp ratio is 1.36 to 1.61, against the plan's 1.3, as at tt, slow and fast (1.51, 1.39 and 1.61, failure note 'Tuning current limit'). The bias filter's corner is lower and the settling from bias enable longer than before, because the ten-unit devices load ibf. settle_ns is 971 ns at slow_cold, inside the 1.3 µs preset step.

With no bias, the V2I is not off at fast_hot: ioff_ua is 1545 µA, more than itail at the preset, where the earlier run gave 2.26 µA. The fault of the failure note 'Full current into the ring without bias' is back at that corner (failure note 'v2i: current without bias at fast_hot'). The other crossings give 0.40 µA or less.

Against the earlier run, every itail and itune figure and itail / iref grew × 10 (74.5 to 204.9 µA and 11.49 to 11.91 before), as the scaled tail path intends. fc_khz fell from 7.27 to 9.99 kHz to 5.63 to 7.71 kHz, fc_preset_mhz from 2.19 to 26.9 MHz to 1.70 to 20.8 MHz, settle_ns rose from 423 to 811 ns to 493 to 971 ns, and ioff_ua rose at every crossing (fast_hot 2.263 to 1545 µA, slow_lowrc 0.0196 to 0.404 µA). kvi_per_v moved by 0.12 % at most (0.6691 to 0.6683 at fast_highrc) and iref_mid_ua by about 0.15 %. The clamp ratio did not move.

## ring

The V2I and ring with the pump's reference diode and the output buffer's input, every band at vctrl 0.5 and 1.2 V.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| kvco_b0 | 0.5152 | 0.2648 | 0.3138 | 0.4323 |  |
| kvco_b8 | 0.3861 | 0.2572 | 0.2497 | 0.4109 |  |
| kvco_b15 | 0.4444 | 0.2329 | 0.2288 | 0.3744 |  |
| f_lo_b00_mhz | 182.8 | 411.9 | 313.8 | 254.4 |  |
| f_hi_b00_mhz | 260.4 | 496.3 | 388 | 345.4 |  |
| f_lo_b01_mhz | 195 | 434.9 | 331.9 | 270.5 |  |
| f_hi_b01_mhz | 277 | 523.6 | 409.4 | 366.5 |  |
| f_lo_b02_mhz | 209.8 | 459.9 | 353 | 288.3 |  |
| f_hi_b02_mhz | 296 | 553.1 | 433.3 | 389.7 |  |
| f_lo_b03_mhz | 226 | 488.1 | 375.4 | 308.6 |  |
| f_hi_b03_mhz | 316.6 | 586.4 | 458.5 | 416.2 |  |
| f_lo_b04_mhz | 244.1 | 516.2 | 399.3 | 329.9 |  |
| f_hi_b04_mhz | 339.4 | 620.5 | 485.6 | 444.6 |  |
| f_lo_b05_mhz | 265.7 | 551.2 | 426.9 | 356.3 |  |
| f_hi_b05_mhz | 364.6 | 661.6 | 515.5 | 478.7 |  |
| f_lo_b06_mhz | 291 | 589.7 | 458 | 386.3 |  |
| f_hi_b06_mhz | 393.4 | 707.1 | 549.1 | 517.6 |  |
| f_lo_b07_mhz | 319.7 | 634 | 491.7 | 421.8 |  |
| f_hi_b07_mhz | 424.5 | 758.7 | 584.8 | 562.7 |  |
| f_lo_b08_mhz | 347.5 | 672.9 | 525.5 | 460.3 |  |
| f_hi_b08_mhz | 459.9 | 806.4 | 624.3 | 615.5 |  |
| f_lo_b09_mhz | 382.6 | 728.7 | 566.8 | 509.9 |  |
| f_hi_b09_mhz | 499.7 | 871.1 | 668.9 | 678.2 |  |
| f_lo_b10_mhz | 420.3 | 792 | 613.8 | 569.4 |  |
| f_hi_b10_mhz | 547.2 | 945.4 | 721.2 | 754.1 |  |
| f_lo_b11_mhz | 460.8 | 864.8 | 665.2 | 640.6 |  |
| f_hi_b11_mhz | 600.4 | 1029.2 | 778.5 | 842.7 |  |
| f_lo_b12_mhz | 506.6 | 947.6 | 724.8 | 727.3 |  |
| f_hi_b12_mhz | 669.7 | 1128 | 849.8 | 955.5 |  |
| f_lo_b13_mhz | 561 | 1044.9 | 792.3 | 830.7 |  |
| f_hi_b13_mhz | 749.2 | 1239.5 | 928.2 | 1085.6 |  |
| f_lo_b14_mhz | 632.9 | 1161.5 | 875.5 | 960.5 |  |
| f_hi_b14_mhz | 858.3 | 1375 | 1028 | 1255.4 |  |
| f_lo_b15_mhz | 726.4 | 1294 | 969.8 | 1114.6 |  |
| f_hi_b15_mhz | 994.9 | 1524.8 | 1139.3 | 1453.8 |  |
| fmin_mhz | 182.8 | 411.9 | 313.8 | 254.4 | band_low: at most 400 |
| fmax_mhz | 994.9 | 1524.8 | 1139.3 | 1453.8 | band_high: at least 750 |
| overlap_pct | 18.16 | 6.266 | 5.999 | 12.63 | band_overlap: at least 5 |
| power_mw | 6.285 | 9.461 | 8.055 | 8.619 |  |
| fclamp_mhz | 1128.7 | 1657.6 | 1210.5 | 1726.6 |  |
| cm_min_mv | 1102.8 | 1141.9 | 1095 | 1322.9 |  |
| cm_max_mv | 1199.3 | 1230.5 | 1193.3 | 1423.7 |  |
| swing_min_mv | 996.7 | 798.6 | 958.7 | 866.5 |  |

band_low is missed at fast_hot: band 0 at 0.5 V runs at 411.9 MHz, 3.0 % over 400 MHz, so N = 16 would need vctrl near 0.4 V there, below the pump's compliance. At fast (ff, -40 °C, 1.89 V) it runs at 384.4 MHz on the same circuits (`make bench-ring-bands`, failure note 'Jitter: noise in the ring's tail current'). The least overlap is 6.27 % at fast_hot and 6.00 % at slow_lowrc, both between bands 14 and 15. Three changes to the bank were tried on scratch copies of the earlier circuits' netlist (failure note 'ring: band 0 at fast_hot'). A bank unit 3.13 µm square in place of 3.01 µm met every band row at fast_hot, slow_lowrc, tt, slow and fast there, but it moves every band but 15 and so the loop's runs and the model's parameters, and it was not kept.

Once the ring was drawn, the bands bench was run again at the four crossings on its extraction (`signoff sim benches/ring.toml bands --corner X`, commit e8a86b2, the V2I and bias schematic). Every band row is met there, band 0 at fast_hot included, because the drawn wire lowers band 0 by 8 to 9 %:

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row |
|---|---|---|---|---|---|
| fmin_mhz | 169.4 | 375.3 | 283.8 | 238.4 | band_low: at most 400 |
| fmax_mhz | 764.3 | 1181.9 | 882.9 | 1120.9 | band_high: at least 750 |
| overlap_pct | 20.55 | 8.32 | 8.24 | 16.40 | band_overlap: at least 5 |

band_high at slow_cold keeps 1.9 %. The other benches of this page were not run again on the extracted ring.

Against the earlier run, power_mw rose by × 1.51 to × 1.56 (4.10 to 6.12 mW before), because the V2I now carries ten times its current. The band frequencies moved by -0.52 to +0.24 % (band 15 at slow_cold the most, 999.4 to 994.9 MHz at 1.2 V), fclamp_mhz by -0.45 % at most, the least overlap by +0.02 to +0.25 points, and cm_min_mv by up to 5 mV.

## outbuf

The buffer driven by sine phases through the ring's 2 kΩ output resistance, loaded by 100 fF, the MMD and a counter flop. Each of the first five figures is given for the smallest swing at the low common mode (0.2 V amplitude at 1.0 V) and the largest at the high one (0.4 V at 1.4 V). fmax_mhz bisects the input rate at 0.2 V amplitude and 1.2 V in 78 MHz steps.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| rise_ps | 191.3 / 142.6 | 122 / 116.9 | 145.1 / 136.2 | 105.8 / 100.6 |  |
| fall_ps | 245.9 / 98.82 | 109.4 / 100.6 | 132.4 / 123.7 | 82.01 / 75.48 |  |
| duty_pct | 63.53 / 48.42 | 51.43 / 50.92 | 51.96 / 50.95 | 49.44 / 48.22 |  |
| mon_mhz | 93.77 / 93.78 | 93.77 / 93.77 | 93.76 / 93.77 | 93.75 / 93.75 |  |
| power_mw | 0.5755 / 0.6399 | 0.7778 / 0.7345 | 0.6909 / 0.6825 | 0.8555 / 0.8289 |  |
| fmax_mhz | 859.4 | 2500 | 1718.8 | 2812.5 | budget: above the ring's fclamp_mhz |

mon runs at exactly f/8 at every crossing. At slow_cold the divide-by-8 follows the smallest swing only up to 859 MHz, under the ring's highest frequency there (fclamp_mhz 1128.7 MHz, and 994.9 MHz at vctrl 1.2 V in band 15). The ring's own swing at slow_cold is at least 997 mV (swing_min_mv), 2.5 times the bench's smallest. A copy of the deck with the bisection at 0.4 V amplitude (`signoff sim` at slow_cold on a scratch configuration) gave 1484 MHz, above the clamp, so the budget holds with the swing that the ring gives. The duty cycle at slow_cold with the smallest swing at 1.0 V is 63.5 %.

No figure moved from the earlier run.

## div23

The MMD of four cells, clocked by the output buffer from sine phases at 750 MHz, loaded by the detector's flop.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| ratio_16 | 16 | 16 | 16 | 16 | expected 16 |
| first_edge_16 | 16 | 16 | 16 | 16 | expected 16 |
| tclk_fb_ps | 296.6 / 297.2 / 297.3 / 296.7 | 214.7 / 214.8 / 215.1 / 213.9 | 303.3 / 303.8 / 303.9 / 303.4 | 181.9 / 182.4 / 182.1 / 181.7 |  |
| ratio_23 | 23 | 23 | 23 | 23 | expected 23 |
| first_edge_23 | 23 | 23 | 23 | 23 | expected 23 |
| ratio_31 | 31 | 31 | 31 | 31 | expected 31 |
| first_edge_31 | 31 | 31 | 31 | 31 | expected 31 |
| ratio_30 | 30 | 30 | 30 | 30 | expected 30 |
| first_edge_30 | 30 | 30 | 30 | 30 | expected 30 |
| power_mw | 0.2754 | 0.3186 | 0.3039 | 0.3545 |  |
| first_edge_error | 0 | 0 | 0 | 0 | expected 0 |

The divider counts right at every crossing, and its first fb edge comes exactly N clock edges after release. tclk_fb_ps is printed once a ratio, in the order 16, 23, 31 and 30.

No figure moved from the earlier run.

## Model bench

The loop model (`python3 benches/characterise.py model`) is run at slow_cold and fast_hot by `make crossings`, and alone by `signoff sim benches/crossings.toml model --corner slow_cold` (or fast_hot). It measures every block at the corner from the schematic with wire loads, closes pll_ctrl around the fitted models and builds the linear loop for each (band, N) that the cold starts kept, so its figures are model figures on parameters from that run's own schematic runs. The (band, N) of each worst is from the run's command.log.

| row | figure | limit | slow_cold | fast_hot |
|---|---|---|---|---|
| bw_low | model.bw_min_mhz (band, N) | at least 0.7 MHz | 0.988 (10, 20) | 0.735 (3, 21) |
| bw_high | model.bw_max_mhz (band, N) | at most 1.4 MHz | 1.439 (13, 25 and 26) | 0.796 (8, 30) |
| peaking | model.peaking_db (band, N) | at most 2 dB | 0.758 (10, 20) | 1.349 (3, 21) |
| ratio_coverage | model.ratios | at least 15 | 15 | 15 |
| cold_start | model.lock_time_us (runs that set it) | at most 30 µs | 24.02 (release phase ±0.85 at N = 16, 23 and 30) | 25.34 (release phase ±0.85 at N = 23) |
| jitter | model.jitter_ps | at most 15 ps | 11.53 | 11.52 |
| jitter_stretch | model.jitter_ps | at most 12 ps (stretch) | 11.53 | 11.52 |
| | jitter_pump_ps | | 1.966 | 0.982 |
| | jitter_multiplier_ps | | 3.336 | 3.211 |
| | jitter_resistors_ps | | 1.147 | 0.846 |
| | jitter_v2i_ps | | 6.857 | 6.032 |
| | jitter_ring_ps | | 8.344 | 9.178 |
| | runs_unlocked | | 0 | 0 |
| | cpu_s, of which the parameter runs | | 356, 251 | 344, 240 |

bw_high_typical repeated bw_high's limit for the planted multiplier fault at tt, so the slow_cold run showed it missed with bw_high. It was removed when the fault went to the row multiplier_c_eff.

bw_high is missed at slow_cold by 0.039 MHz, in band 13 at N = 25 and 26, where the loop locks low in the band (0.71 and 0.80 V) and Kvco/f is 0.485 and 0.455 /V (failure note 'Loop model: bandwidth over 1.4 MHz at slow_cold'). At fast_hot the bandwidth is 0.735 to 0.796 MHz, met with 5 % over the lower limit. jitter_ps is the budget's estimate from simulated sensitivities and device noise, not a measured figure. It meets the stretch row at both crossings.

Every ratio locks and holds at both corners, with no failed check in the sweep of N = 16 to 30. At fast_hot, N = 16 keeps band 0 with its lock point at 0.405 V, below the window, and is released from code 1, 67.9 mV above it. One of the twelve extra starts, N = 16 with node A at vdd, locks in 21.1 µs but ends with cal_error in STATUS (0x4025), which fails one of its ten checks (failure note 'Loop model: N = 16 locks below the preset window at fast_hot'). No row judges the checks.

### The model on the halved filter

The table above is from the schematic with wire loads and the first filter. After the ring was drawn, C1, C2 and C3 were halved and R was brought back to the plan's 4 kΩ at tt, the parameter files of both crossings were remade from the extracted ring and the new filter (`make params CORNER=slow_cold`, `make params CORNER=fast_hot`), and `make model-crossings` ran the cold starts and the linear loop on them (model, no jitter budget, which needs the corner's netlist):

| row | limit | slow_cold | fast_hot |
|---|---|---|---|
| bw_low, bw_high (bw_min_mhz to bw_max_mhz) | 0.7 to 1.4 MHz | 1.054 to 1.393 | 0.811 to 0.893 |
| peaking (peaking_db) | at most 2 dB | 1.19 | 2.20 (band 3, N = 19) |
| settle_bound (settle_bound_us) | at most 10 µs | 8.96 | 6.60 |
| cold_start (lock_time_us) | at most 30 µs | 24.58 | 24.58 |
| ratio_coverage (ratios) | at least 15 | 15 | 15 |

Every one of the 27 starts locks and holds at both crossings with no failed check, so the N = 16 start from node A at vdd at fast_hot no longer ends in cal_error (band 0 reaches 375.8 MHz there on the extracted ring). bw_high is met at slow_cold with 0.007 MHz to spare, and the peaking at fast_hot is over 2 dB: at fast_hot the loop gain is lowest, so the crossover falls towards the raised zero. Both move with the gain's spread over temperature, which the V2I's temperature design is to narrow (the failure note 'Loop filter: halving C1 raised R and put the gain over its window at fast' gives the trade against R).

## Open at the crossings

| block | corner | row or budget | figure | failure note |
|---|---|---|---|---|
| cp | slow_cold | gain_ratio_max | 1.278 (band 0) | cp: loop gain at the crossings |
| cp | slow_lowrc | gain_ratio_min | 0.562 (band 15) | cp: loop gain at the crossings |
| cp | fast_highrc | gain_ratio_max | 1.430 (band 8) | cp: loop gain at the crossings |
| cp | slow_cold, slow_lowrc, fast_highrc | icp_floor | 75.9, 105.2, 99.4 µA | Icp table: gain window and current floor |
| ring | fast_hot | band_low | 411.9 MHz on the schematic; 375.8 MHz on the extracted ring, met | ring: band 0 at fast_hot |
| v2i | fast_hot | current with no bias | 1545 µA | v2i: current without bias at fast_hot |
| pfd | slow_cold, fast_hot | reset overlap, 250 to 400 ps | 459.6, 244.8 ps | pfd: reset overlap at the temperature crossings |
| model | fast_hot | peaking | 2.20 dB (band 3, N = 19), halved filter | Loop filter: halving C1 raised R and put the gain over its window at fast |

The block rows above are from the circuits of commit 07f169f and were not run again on the extracted ring and the halved filter. The first filter's misses at the model (bw_high 1.439 MHz at slow_cold, and the N = 16 start's cal_error at fast_hot) are met on the halved filter (the section above).
