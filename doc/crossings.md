# Crossings

CI judges every bench at three corners: tt, slow (ss, 1.71 V, 125 °C, high resistors and capacitors) and fast (ff, 1.89 V, -40 °C, low resistors and capacitors). They pair slow transistors with heat and with slow passives, and fast ones with cold and fast passives, so each corner pushes the circuit one way. The specification's ranges (1.8 V ± 5 %, -40 to 125 °C) also allow the crossings below, where process and temperature or transistors and passives pull against each other. We run each leaf block's shortest bench that judges it once at these four corners, outside CI, and keep the figures here.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 °C | high |
| fast_hot | ff | 1.71 V | 125 °C | low |
| slow_lowrc | ss | 1.71 V | 125 °C | low |
| fast_highrc | ff | 1.89 V | -40 °C | high |

The corners live in benches/corners.toml, which every block's bench configuration includes, so `make bench-BLOCK-BENCH CORNER=slow_cold` runs any block bench at a crossing.

Every figure on this page is schematic with estimated wire loads, from `make crossings-blocks` (the block part of `make crossings`) unless a line says otherwise. Through signoff the xhigh_po body has no temperature coefficient (the note 'Plain models over temperature'), so the figures at -40 and 125 °C that rest on the bias, V2I and filter resistors carry none either.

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
| cp | MISSED gain_ratio_max, icp_floor | pass | MISSED gain_ratio_min, icp_floor | MISSED gain_ratio_max, icp_floor |
| lpf | pass | pass | pass | pass |
| v2i | pass | pass | pass | pass |
| ring | pass | MISSED band_low | pass | pass |
| outbuf | pass | pass | pass | pass |
| div23 | pass | pass | pass | pass |

Two of the plan's budgets, which no row judges, are missed too: the detector's reset overlap at slow_cold and fast_hot, and the divide-by-8's rate at slow_cold with the bench's smallest input swing, which holds with the swing that the ring gives. Each miss is described under its block, and each one that is open has a failure note.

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

## cp

The gain bench with the V2I, ring, output buffer and filter around the pump, at the table's codes for bands 0, 8 and 15.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| r_ohm | 4631 | 3413.7 | 3377.6 | 4701 |  |
| rexp_ohm | 2041.8 | 1504.6 | 1504.6 | 2041.8 |  |
| rmult_ohm | 2589.2 | 1909.1 | 1873 | 2659.2 |  |
| icp_code7_ua | 124.5 | 189.3 | 157 | 158.8 |  |
| code_b00 | 4 | 4 | 4 | 4 |  |
| kvco_b00 | 0.5154 | 0.2641 | 0.3129 | 0.4316 |  |
| icp_b00_ua | 99.88 | 152.1 | 126 | 127.4 |  |
| icp_low_b00_ua | 75.85 | 127.5 | 105.2 | 99.18 |  |
| gain_b00 | 0.2384 | 0.1371 | 0.1332 | 0.2584 |  |
| ratio_b00 | 1.282 | 0.7371 | 0.7161 | 1.389 |  |
| code_b08 | 5 | 5 | 5 | 5 |  |
| kvco_b08 | 0.3826 | 0.2562 | 0.2471 | 0.4101 |  |
| icp_b08_ua | 108.1 | 164.5 | 136.4 | 137.9 |  |
| icp_low_b08_ua | 82.09 | 137.9 | 113.8 | 107.4 |  |
| gain_b08 | 0.1916 | 0.1439 | 0.1138 | 0.2658 |  |
| ratio_b08 | 1.03 | 0.7736 | 0.6119 | 1.429 |  |
| code_b15 | 5 | 5 | 5 | 5 |  |
| kvco_b15 | 0.4407 | 0.2327 | 0.2268 | 0.3761 |  |
| icp_b15_ua | 108.1 | 164.5 | 136.4 | 137.9 |  |
| icp_low_b15_ua | 82.09 | 137.9 | 113.8 | 107.4 |  |
| gain_b15 | 0.2206 | 0.1307 | 0.1045 | 0.2438 |  |
| ratio_b15 | 1.186 | 0.7026 | 0.5616 | 1.311 |  |
| ratio_min | 1.03 | 0.7026 | 0.5616 | 1.311 | gain_ratio_min: at least 0.70 |
| ratio_max | 1.282 | 0.7736 | 0.7161 | 1.429 | gain_ratio_max: at most 1.27 |
| icp_low_min_ua | 75.85 | 127.5 | 105.2 | 99.18 | icp_floor: at least 120 |
| icp_top_max_ua | 177.3 | 226.6 | 190 | 235.6 |  |

The target's first run at fast_hot was voided by ngspice stopping at the run's last point. The bench's stop is now rounded up to 0.1 ns (failure note 'cp gain bench: end step at fast_hot'), and the run completes. The gain bench at tt, slow and fast through the loop's configuration (`signoff sim signoff/empress.toml gain --corner X`) gave ratio 0.959 to 1.022, 0.761 to 0.898 and 1.058 to 1.125 and icp_low_min_ua 95.4, 84.2 and 117.7 after the change. The deck before the change, run at fast in the same way, printed every figure the same.

Three crossings miss a gain row (failure note 'cp: loop gain at the crossings'):

- slow_cold: band 0 at × 1.282, 0.9 % over the window, as in the Icp table's own runs;
- slow_lowrc: band 15 at × 0.562, 20 % under it;
- fast_highrc: band 8 at × 1.429, 12.5 % over it.

The resistor crossings show that the loop gain follows R. The V2I's transconductance is set by its native tuning device more than by R_v2i, so R/R_v2i does not cancel the resistor corner. icp_floor is missed at three crossings as at tt, slow and fast.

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

## v2i

The V2I with the ring's tail mirror input and the pump's reference diode as loads.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| itail_lo_ua | 74.53 | 118 | 100.9 | 91.81 |  |
| itail_mid_ua | 98.28 | 141.4 | 121.2 | 118.6 |  |
| itail_hi_ua | 123.6 | 164.7 | 141.8 | 147.1 |  |
| itail_top_ua | 161.5 | 195.7 | 169.6 | 204.9 |  |
| itune_lo_ua | 10.16 | 17.73 | 13.44 | 14.33 |  |
| iref_mid_ua | 8.269 | 12.3 | 10.3 | 10.3 |  |
| itail_per_iref_lo | 11.91 | 11.5 | 11.79 | 11.52 |  |
| itail_per_iref_mid | 11.88 | 11.5 | 11.77 | 11.52 |  |
| itail_per_iref_hi | 11.86 | 11.49 | 11.76 | 11.52 |  |
| itail_per_iref_top | 11.83 | 11.49 | 11.75 | 11.51 |  |
| clamp_ratio | 1.494 | 1.356 | 1.389 | 1.606 | budget: about 1.3 |
| kvi_per_v | 0.7188 | 0.4752 | 0.4857 | 0.6691 |  |
| fc_khz | 7.288 | 9.98 | 9.988 | 7.27 |  |
| fc_preset_mhz | 2.193 | 8.648 | 3.186 | 26.91 |  |
| settle_ns | 811.3 | 422.5 | 586 | 497.1 |  |
| ioff_ua | 1.557e-06 | 2.263 | 0.01961 | 1.379e-05 |  |

The V2I works at every crossing. itail / iref stays within 11.49 to 11.91, so the pump's replica holds. The clamp ratio is 1.36 to 1.61, against the plan's 1.3, as at tt, slow and fast (1.51, 1.39 and 1.61, failure note 'Tuning current limit'). With no bias, ioff_ua is 2.26 µA at fast_hot, leakage of the off devices at 125 °C, under 2 % of itail.

## ring

The V2I and ring with the pump's reference diode and the output buffer's input, every band at vctrl 0.5 and 1.2 V.

| figure | slow_cold | fast_hot | slow_lowrc | fast_highrc | row or budget |
|---|---|---|---|---|---|
| kvco_b0 | 0.5157 | 0.2653 | 0.3122 | 0.4333 |  |
| kvco_b8 | 0.3859 | 0.2576 | 0.249 | 0.412 |  |
| kvco_b15 | 0.4446 | 0.2331 | 0.2301 | 0.3743 |  |
| f_lo_b00_mhz | 183.1 | 411.3 | 314 | 253.8 |  |
| f_hi_b00_mhz | 260.8 | 495.8 | 388.4 | 344.8 |  |
| f_lo_b01_mhz | 195.4 | 434.4 | 332.2 | 269.9 |  |
| f_hi_b01_mhz | 277.5 | 523.1 | 409.8 | 365.8 |  |
| f_lo_b02_mhz | 210.1 | 459.3 | 353.3 | 287.6 |  |
| f_hi_b02_mhz | 296.5 | 552.6 | 433.7 | 389 |  |
| f_lo_b03_mhz | 226.4 | 487.5 | 375.7 | 307.9 |  |
| f_hi_b03_mhz | 317.1 | 585.9 | 459 | 415.5 |  |
| f_lo_b04_mhz | 244.5 | 515.6 | 399.7 | 329.1 |  |
| f_hi_b04_mhz | 339.9 | 619.9 | 486.1 | 443.9 |  |
| f_lo_b05_mhz | 266.2 | 550.6 | 427.3 | 355.4 |  |
| f_hi_b05_mhz | 365.2 | 661 | 516 | 477.9 |  |
| f_lo_b06_mhz | 291.5 | 589 | 458.4 | 385.4 |  |
| f_hi_b06_mhz | 394 | 706.5 | 549.6 | 516.8 |  |
| f_lo_b07_mhz | 320.3 | 633.3 | 492.2 | 420.9 |  |
| f_hi_b07_mhz | 425.1 | 758.1 | 585.3 | 561.8 |  |
| f_lo_b08_mhz | 348.2 | 672.2 | 526 | 459.3 |  |
| f_hi_b08_mhz | 460.6 | 805.8 | 625 | 614.5 |  |
| f_lo_b09_mhz | 383.3 | 728 | 567.5 | 508.9 |  |
| f_hi_b09_mhz | 500.4 | 870.5 | 669.6 | 677.2 |  |
| f_lo_b10_mhz | 421.2 | 791.3 | 614.5 | 568.3 |  |
| f_hi_b10_mhz | 548.1 | 944.9 | 722 | 753.1 |  |
| f_lo_b11_mhz | 461.8 | 864.2 | 666.1 | 639.4 |  |
| f_hi_b11_mhz | 601.4 | 1028.8 | 779.5 | 841.7 |  |
| f_lo_b12_mhz | 507.8 | 947.1 | 726 | 726.3 |  |
| f_hi_b12_mhz | 670.9 | 1127.7 | 851.2 | 954.6 |  |
| f_lo_b13_mhz | 562.6 | 1044.6 | 793.9 | 829.9 |  |
| f_hi_b13_mhz | 750.8 | 1239.5 | 929.9 | 1084.9 |  |
| f_lo_b14_mhz | 635.2 | 1161.5 | 877.5 | 960.3 |  |
| f_hi_b14_mhz | 861 | 1375.3 | 1030.4 | 1255.3 |  |
| f_lo_b15_mhz | 730.2 | 1294.5 | 972.6 | 1115.5 |  |
| f_hi_b15_mhz | 999.4 | 1525.7 | 1142.8 | 1454.8 |  |
| fmin_mhz | 183.1 | 411.3 | 314 | 253.8 | band_low: at most 400 |
| fmax_mhz | 999.4 | 1525.7 | 1142.8 | 1454.8 | band_high: at least 750 |
| overlap_pct | 17.91 | 6.25 | 5.951 | 12.53 | band_overlap: at least 5 |
| power_mw | 4.097 | 6.115 | 5.162 | 5.691 |  |
| fclamp_mhz | 1133.8 | 1659 | 1213.8 | 1727.6 |  |
| cm_min_mv | 1097.8 | 1140.4 | 1090.1 | 1320.7 |  |
| cm_max_mv | 1198.9 | 1231 | 1193 | 1424.3 |  |
| swing_min_mv | 997.4 | 798.5 | 959.9 | 865.6 |  |

band_low is missed at fast_hot: band 0 at 0.5 V runs at 411.3 MHz, 2.8 % over 400 MHz, so N = 16 would need vctrl near 0.4 V there, below the pump's compliance. At fast (ff, -40 °C, 1.89 V) it runs at 383.8 MHz. The least overlap is 6.25 % at fast_hot and 5.95 % at slow_lowrc, both between bands 14 and 15. Three changes to the bank were tried on scratch netlists (failure note 'ring: band 0 at fast_hot'). A bank unit 3.13 µm square in place of 3.01 µm meets every band row at fast_hot, slow_lowrc, tt, slow and fast, but it moves every band but 15 and so the loop's runs and the model's parameters, and it was not kept.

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

mon runs at exactly f/8 at every crossing. At slow_cold the divide-by-8 follows the smallest swing only up to 859 MHz, under the ring's highest frequency there (fclamp_mhz 1133.8 MHz, and 999.4 MHz at vctrl 1.2 V in band 15). The ring's own swing at slow_cold is at least 997 mV (swing_min_mv), 2.5 times the bench's smallest. A copy of the deck with the bisection at 0.4 V amplitude (`signoff sim` at slow_cold on a scratch configuration) gave 1484 MHz, above the clamp, so the budget holds with the swing that the ring gives. The duty cycle at slow_cold with the smallest swing at 1.0 V is 63.5 %.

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

## Model bench

The loop model (`python3 benches/characterise.py model`) is run at slow_cold and fast_hot by `make crossings`, and alone by `signoff sim benches/crossings.toml model --corner slow_cold` (or fast_hot). It has not been run at the crossings yet.

| row | figure | limit | slow_cold | fast_hot |
|---|---|---|---|---|
| bw_low | model.bw_min_mhz | at least 0.7 MHz | not run yet | not run yet |
| bw_high | model.bw_max_mhz | at most 1.4 MHz | not run yet | not run yet |
| peaking | model.peaking_db | at most 2 dB | not run yet | not run yet |
| ratio_coverage | model.ratios | at least 15 | not run yet | not run yet |
| cold_start | model.lock_time_us | at most 30 µs | not run yet | not run yet |
| jitter | model.jitter_ps | at most 15 ps | not run yet | not run yet |

## Open at the crossings

| block | corner | row or budget | figure | failure note |
|---|---|---|---|---|
| cp | slow_cold | gain_ratio_max | 1.282 (band 0) | cp: loop gain at the crossings |
| cp | slow_lowrc | gain_ratio_min | 0.562 (band 15) | cp: loop gain at the crossings |
| cp | fast_highrc | gain_ratio_max | 1.429 (band 8) | cp: loop gain at the crossings |
| cp | slow_cold, slow_lowrc, fast_highrc | icp_floor | 75.8, 105.2, 99.2 µA | Icp table: gain window and current floor |
| ring | fast_hot | band_low | 411.3 MHz | ring: band 0 at fast_hot |
| pfd | slow_cold, fast_hot | reset overlap, 250 to 400 ps | 459.6, 244.8 ps | pfd: reset overlap at the temperature crossings |
