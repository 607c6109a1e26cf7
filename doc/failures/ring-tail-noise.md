# Jitter: noise in the ring's tail current

The jitter budget (`make noise CORNER=X`, model, estimate from `.noise` of the schematic and the ring's impulse sensitivity) gives 27.4, 37.6 and 26.6 ps rms at tt, slow and fast from 10 kHz to 12.5 MHz, against 15 ps (row jitter) and 12 ps (the stretch row). The pump, the filter and the ring's stage devices give only 6.3 to 7.9 ps. The rest is noise in the current that the ring's tail mirror copies into all four stages at once, so it moves the ring's frequency directly, by d ln f / d ln itail = 0.56 of the relative current noise.

| device (tt) | jitter alone | flicker share of its power at 1 MHz |
|---|---|---|
| ring tail diode XMD (W 32, L 1) | 20.6 ps | 0.76 |
| V2I output mirror PS, PO | 7.9, 5.5 ps | 0.11, 0.17 |
| V2I I_fix sinks MFR, MFX | 7.8, 6.8 ps | 0.50, 0.06 |
| V2I tuning device MT | 7.2 ps | 0.90 |
| V2I MNB | 4.3 ps | 0.49 |
| I_fix filter resistor RF | 3.1 ps | 0 |

## Cause

The tail path runs at a high gm/I for its current. Its relative current noise, about 3e-15 /Hz white from XMD alone and several times that in flicker below 1 MHz, is carried to the output with the loop's high-pass only, and the loop's 0.76 to 1.04 MHz bandwidth leaves most of the band from 100 kHz up unsuppressed. With every flicker term left out the budget is still 16.1, 24.6 and 14.1 ps, so more device area alone does not close the row.

Raising the bandwidth does not close it either. On the same runs, the loop model with Icp × 1.35 (1.38 MHz at tt, at the bandwidth row's limit) takes the tail path from 26.6 to 21.9 ps at tt, and from 36.7 to 30.5 ps at slow.

## Fix

The tail path now runs at ten times its current at the same current densities (attempt 1 below). Every device that carries itail or a share of it in the V2I (MT, R_v2i, PS, PO, PCG, MFX, MFR, MNB, PB, and the clamp MCP) is ten units of its first cut in parallel, R_v2i is ten 13 kΩ units, and the ring's tail diode is W 320 instead of W 32, so each tail carries the current it did before. PR stays one unit, so iref and Icp did not move. White noise power relative to the current falls by ten, and so does flicker, because the area grows with the current. Kvco/f, the gain ratio and the pump table hold by construction, and the runs below confirm it.

## Attempts

The jitter figures are from `make noise CORNER=X` (model, estimate from `.noise` of the schematic and the ring's impulse sensitivity) with the corner's parameter file remade by `make params CORNER=X` on the same circuit. The first cut's figures are those above.

### 1. The tail path at ten times the current (kept)

Changed as in the fix above.

| figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps, 10 kHz to 12.5 MHz | **10.99 ps** (27.4) | **14.95 ps** (37.6) | **10.52 ps** (26.6) |
| tail path (bias and V2I, ring's tail diode) | 5.79, 6.52 ps (16.8, 20.6) | 9.12, 8.41 ps (25.4, 26.6) | 5.40, 6.47 ps (15.8, 20.4) |
| white_jitter_ps | 7.84 ps (16.1) | 11.31 ps (24.6) | 6.98 ps (14.1) |
| largest devices after the tail diode | ring tail MTAIL0 5.10, PS 2.49, MFR 2.47, RF 2.39 ps | MTAIL0 5.96, RF 4.56, MFR 3.83, PS 3.75 ps | MTAIL0 4.72, MFR 2.32, MT 2.15, PS 2.13 ps |
| itail at vctrl 0.85 V (`make bench-ring-v2i`) | 1141.2 µA (114.0) | 987.6 µA (98.7) | 1402.1 µA (140.1) |
| power of the ring and V2I at band 8 and the preset (`make bench-ring-bands`, power_mw) | 7.94 mW (5.17) | 6.56 mW (4.24) | 10.21 mW (6.70) |

The first cut's figures are in parentheses. The row (15 ps) is met at all three corners, at slow by 0.05 ps. The stretch row (12 ps) is met at tt and fast and missed at slow. At slow the bias and V2I group and the tail diode still give 12.4 ps together. Within them the I_fix filter resistor RF (4.56 ps) did not scale, and neither did the ring's own tails (5.96 ps). The I_fix filter's corner fell from 8.4 to 6.5 kHz at tt with the larger gate load on ibf, which is why RF fell from 3.1 to 2.4 ps there.

What the change had to keep, on the same circuit:

| check | tt | slow | fast |
|---|---|---|---|
| bands: fmin, fmax, overlap (`make bench-ring-bands`) | 265.6 MHz, 1268.0 MHz, 12.94 % (265.4, 1270.1, 12.81) | 201.1 MHz, 987.2 MHz, 7.60 % (201.1, 989.8, 7.56) | 384.4 MHz, 1686.0 MHz, 14.38 % (383.8, 1688.0, 14.33) |
| Kvco/f of bands 0, 8, 15 at the preset (same run) | 0.388, 0.366, 0.343 /V (0.389, 0.368, 0.343) | 0.340, 0.334, 0.283 /V (0.341, 0.334, 0.280) | 0.401, 0.373, 0.351 /V (0.402, 0.374, 0.350) |
| gain ratio, min and max (`signoff sim signoff/empress.toml gain`) | 0.958, 1.023 (0.959, 1.022) | 0.761, 0.898 (0.761, 0.898) | 1.056, 1.121 (1.058, 1.124) |
| icp_low_min_ua (icp_floor, pending) | 95.5 µA (95.4) | 84.3 µA (84.2) | 117.8 µA (117.7) |
| Icp at code 7 (same run) | 150.0 µA | 128.3 µA | 187.2 µA |
| itail over iref at 0.85 V (`make bench-ring-v2i`) | 116.6 (11.66) | 117.9 (11.79) | 115.2 (11.52) |
| kvi_per_v, clamp_ratio (same run) | 0.615, 1.51 (0.616, 1.51) | 0.533, 1.39 (0.533, 1.39) | 0.649, 1.61 (0.649, 1.61) |
| I_fix filter corner fc_khz, settling from bias enable settle_ns (same run) | 6.54 kHz, 597 ns (8.45, 506) | 5.78 kHz, 703 ns (7.47, 596) | 7.58 kHz, 499 ns (9.79, 427) |

In parentheses are the first cut's figures: the bands, power and V2I figures from the same benches run on a copy of the first cut's commit, and the gain figures as the project's results table records them.

The V2I's operating points were checked in every parameter run (every analysis with a V2I counts those off the true point and is repeated from the next start) and in the noise runs. The loop bench's own node sets were run alone through its preset-level and pump functions at tt, slow and fast: tune_src sat at 0.18 to 0.54 V at every preset code, inside its window. In the pump run at fast the three bias copies sat off their point (ib_v2i at 1.21 V, ibf at 0.63 V), and the first cut's V2I does the same there (0.70 V), so the pump_up_ua and filter figures that the loop bench prints at fast rest on that point on either circuit. Plain operating points of the V2I on a sweep of vctrl found no point off the true one on the scaled V2I where the first cut had four (see the note on the V2I clamp and its ten units).

The whole loop at tt (`make lock`, schematic and fitted oscillator) meets every row it judges with the scaled tail path: settle_us 7.28 µs, lock_wander_ps 1.47 ps, phase_error_ps 1.22 ps, count 30 in every feedback cycle, correction_sign +1, cycles_walk_ps 13.5 ps, monitor_error 0, and power_mw 11.29 mW against 8.35 mW on the first cut (limit 28 mW). The logic bench (`python3 benches/logic.py`) on the five remade parameter files gives failures = 0 in 24 cases, after a fix to its own counting of cycles in step (see the note on the logic bench at zero offset).
