# Pump bench

The pump bench (`benches/pump.py`, the bench `pump` of `signoff/empress.toml`) closes the detector, pump and filter through the ring's gain at one corner, and gives the reference spur (ref_spur, ref_spur_stretch) and the static phase error over mismatch (phase_error_mismatch). It runs where the offset is largest: at the lowest pump current that the table can emit at that corner, at the window's low end.

Its spur is the reference spur at that point only (N = 16, the table's lowest code, lock at 0.5 V). At higher ratios, codes and lock levels the spur is higher, more so with mismatch, and the bench does not measure it there. ref_spur and its stretch judge the nominal runs only, and no row judges the spur of the mismatch samples.

## Operating point

- The band is the one that the logic keeps at N = 16, the lowest ratio and so the lowest band and code. The bench takes it from the logic's cold start around the block models (`vvp` of `model/logic_tb.sv` on `tests/cases/params_CORNER.txt`, a few seconds), and its code from ICP_TABLE in `rtl/pll_ctrl_pkg.sv`. A code that differs from the table's fails the run.
- Two ring runs of that band, 20 mV either side of 0.5 V, give d ln f / d vctrl. They are the ring runs of the loop bench (V2I, ring and output buffer on transistors, 100 fF on clk_out), made in the same run, so a mismatch sample has its own gain.
- The oscillator and divider are the bench model `benches/models/oscillator_beh.sp`, centred so that it runs at 16 × 25 MHz at vctrl = 0.5 V with the ring's gain there. Lock then falls at the window's low end, where Icp is lowest for a code.
- The pump current and the filter come from the loop bench's pump and filter runs at 0.5 V, and the linear loop model on them gives the loop's slowest time constant.

## The closed run

Bias, detector, pump, filter and V2I are on transistors, and the pump takes its reference from the V2I's iref. The V2I's itail feeds a copy of the ring's tail mirror. The reference reaches the core through 50 Ω and a kit buffer, and the logic levels through kit buffers. The deck holds no monitor and no output buffer.

The run starts at its own equilibrium. A first operating point, with vcp tied to 0.5 V through 1 Ω and the pump idle, gives vctrl, vcp and node A where the sample's multiplier puts them, and the current that vcp needs there. The closed run holds those three by .ic for its operating point, with the tie left at 1e13 Ω, and starts with the feedback late by that current's share of the pump current times the reference period, so that the pump's mean current supplies it. Both decks have the same devices in the same order, so a mismatch sample draws the same devices in each. The V2I's source is only node-set, so that the pump's reference starts at its own level. A short check run with the detector off places the first feedback edge after 20 ns, and the reference source is delayed so that its buffered edge meets it at that offset. The detector is enabled 5 ns before that edge.

The reference source lists the corners of every period as a PWL source. ngspice's pulse source loses a breakpoint in some periods, which moved those edges 5 to 7 ps early and kept two mismatch samples from settling (`doc/failures/pump-reference-breakpoint.md`).

The deck runs with xtrtol = 7 and chgtol = 0.1 fC, because the static offset rests on the pump's net charge each cycle, 0.1 fC a picosecond at 95 µA. With the default chgtol of 10 fC a sample ended 26 ps off (`doc/failures/pump-sample-cpu.md`).

## Settling rule and figures

The run is read every 0.2 µs once it is long enough for the rule to hold. It has settled once the mean offset of each ten reference cycles has stayed within 2 ps of the ten before for 1.1 times the loop's slowest time constant, and it fails at 8 µs. A run that reaches 8 µs unsettled prints no phase_error_ps and no spur_dbc, so both rows fail as unmeasured.

| figure | meaning |
|---|---|
| phase_error_ps | mean reference-to-feedback offset over the last ten cycles, feedback late positive |
| spur_dbc | 20 log10(Kvco × A1 / (2 fref)), with A1 the component of vctrl at fref over the last ten cycles and Kvco in Hz/V at the lock point |
| band, icp_code, preset_code | the band and code of the cold start, and the preset code nearest 0.5 V that the run's tap string is set to |
| pump_up_ua, pump_dn_ua | up and dn currents at 0.5 V, each from its own V2I copy |
| kvco_per_v, kvco_mhz_per_v | d ln f / d vctrl and Kvco at the lock point |
| slowest_us, hold_us | the loop's slowest time constant (linear model) and the rule's hold |
| settle_us, run_us | start of the quiet stretch, and length of the closed run |
| lock_vctrl_mv, lock_wander_ps, ripple_uv | mean vctrl, peak-to-peak offset and A1 over the last ten cycles |
| cpu_s, cpu_PART_s | CPU of the run (this process and its simulations), and of each part |

A1 is taken over whole cycles, from the reference edge ten cycles back to the last one, on an even grid through the saved points, so neither the mean nor the other harmonics leak into it.

## Results

Schematic with wire loads, bias, detector, pump, filter and V2I on transistors, oscillator and divider as the bench model fitted at that corner.

Nominal runs, no mismatch (`signoff sim signoff/empress.toml pump --samples 20 -j 2`, which ran the three corners and the samples together):

| figure | tt | slow | fast |
|---|---|---|---|
| band, code | 4, 4 | 8, 5 | 0, 4 |
| Icp at 0.5 V, up / dn | 95.59 / 95.57 µA | 91.34 / 91.48 µA | 97.01 / 96.21 µA |
| d ln f / d vctrl, Kvco | 0.4577 /V, 183.1 MHz/V | 0.3868 /V, 154.7 MHz/V | 0.4916 /V, 196.6 MHz/V |
| slowest time constant, hold | 1.419, 1.561 µs | 1.856, 2.041 µs | 0.968, 1.065 µs |
| quiet from, run length | 0.76, 2.36 µs | 1.12, 3.24 µs | 0.76, 1.84 µs |
| phase_error_ps | 6.56 | 17.48 | -1.12 |
| A1 of vctrl | 1.29 µV | 1.07 µV | 3.08 µV |
| spur_dbc | -106.5 | -109.6 | -98.3 |
| CPU | 108.5 s | 136.1 s | 92.0 s |

Without mismatch the pump's charge balances, and the ripple at fref is a few microvolts. ref_spur (at most -35 dBc) and its stretch (-40 dBc) are met at every corner.

Mismatch samples at tt (the same command). signoff runs the samples at tt alone, with MC_MM_SWITCH = 1 and `.option seed = N` in the header and SIGNOFF_SEED = N, while the nominal runs have MC_MM_SWITCH = 0 and an empty SIGNOFF_SEED.

| seed | phase_error_ps | spur_dbc | run | CPU | seed | phase_error_ps | spur_dbc | run | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -40.85 | -70.2 | 4.04 µs | 160 s | 11 | 157.60 | -63.1 | 4.88 µs | 185 s |
| 2 | -82.48 | -66.9 | 4.36 µs | 171 s | 12 | 131.28 | -62.9 | 5.12 µs | 199 s |
| 3 | -80.91 | -66.8 | 4.68 µs | 180 s | 13 | -23.40 | -74.4 | 3.40 µs | 155 s |
| 4 | 65.79 | -71.0 | 3.76 µs | 136 s | 14 | -110.55 | -65.8 | 4.56 µs | 215 s |
| 5 | -30.37 | -69.4 | 4.32 µs | 160 s | 15 | -63.35 | -67.6 | 4.68 µs | 234 s |
| 6 | -23.95 | -73.2 | 3.72 µs | 145 s | 16 | 115.67 | -63.7 | 4.68 µs | 227 s |
| 7 | -26.32 | -75.2 | 3.36 µs | 149 s | 17 | -57.15 | -68.2 | 4.12 µs | 163 s |
| 8 | -45.33 | -84.2 | 3.00 µs | 141 s | 18 | 63.85 | -72.6 | 3.16 µs | 124 s |
| 9 | -159.44 | -61.3 | 5.64 µs | 232 s | 19 | 202.61 | -60.2 | 5.76 µs | 216 s |
| 10 | -134.24 | -62.6 | 5.32 µs | 214 s | 20 | -42.28 | -70.3 | 3.52 µs | 137 s |

Every sample settled. The offsets run from -159.4 to +202.6 ps (a spread of 362 ps, mean -9.2 ps, standard deviation 99.4 ps), so phase_error_mismatch (-250 to 250 ps, every sample) is met, with 47 ps to spare at seed 19. The design review put σ at 97 ps for 77 µA, and 99.4 ps at 86 to 103 µA is of that order. Mismatch also brings the spur up to -60.2 dBc (seed 19), still 25 dB inside ref_spur.

The samples took 124 to 234 CPU-seconds, 3544 s (59 minutes) for the row, against about 75 s a sample (`doc/failures/pump-sample-cpu.md`).

## With C1, C2 and C3 halved

The filter's capacitors were halved so that the zero sits higher (`doc/failures/lpf-filter-zero.md`). These runs are `signoff sim signoff/empress.toml pump --corner X` on commit 85b8e56, with the ring extracted from its layout and the other blocks schematic, oscillator and divider as the bench model fitted at that corner. At tt the command ran the nominal run and the 20 mismatch samples together, and at fast it ran with `--samples 0`.

| figure | tt | slow | fast |
|---|---|---|---|
| band, code | 6, 5 | 9, 5 | 0, 4 |
| Icp at 0.5 V, up / dn | 103.61 / 103.58 µA | 91.45 / 91.59 µA | 118.01 / 117.66 µA |
| d ln f / d vctrl, Kvco | 0.4502 /V, 180.1 MHz/V | 0.3777 /V, 151.1 MHz/V | 0.4928 /V, 197.1 MHz/V |
| R and C1 of the filter run (filter_r_kohm, filter_c1_pf) | 4.50 kΩ, 208.5 pF | 5.01 kΩ, 234.2 pF | 3.94 kΩ, 184.1 pF |
| slowest time constant, hold | 0.680, 0.748 µs | 0.869, 0.956 µs | 0.455, 0.501 µs |
| quiet from, run length | 0.76, 1.52 µs | 1.08, 2.12 µs | 0.76, 1.28 µs |
| phase_error_ps | 7.43 | 17.45 | -1.11 |
| A1 of vctrl | 2.85 µV | 2.64 µV | 7.19 µV |
| spur_dbc | -99.8 | -102.0 | -91.0 |
| CPU | 198.5 s | 266.6 s | 231.0 s |

The slowest time constant is about half the first build's, as the zero moved up. The ripple at fref is about twice as large, because C2 and C3 were halved as well, and the spur stays more than 50 dB inside ref_spur.

Mismatch samples at tt:

| seed | phase_error_ps | spur_dbc | run | CPU | seed | phase_error_ps | spur_dbc | run | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -38.78 | -62.9 | 1.76 µs | 229 s | 11 | 152.57 | -55.3 | 1.92 µs | 309 s |
| 2 | -78.83 | -59.1 | 1.56 µs | 203 s | 12 | 123.75 | -54.9 | 1.72 µs | 277 s |
| 3 | -74.20 | -59.4 | 1.72 µs | 226 s | 13 | -21.03 | -66.3 | 1.72 µs | 258 s |
| 4 | 65.32 | -63.2 | 1.96 µs | 275 s | 14 | -107.09 | -57.7 | 1.76 µs | 267 s |
| 5 | -26.46 | -61.8 | 1.96 µs | 252 s | 15 | -56.72 | -60.4 | 1.88 µs | 284 s |
| 6 | -22.45 | -65.6 | 1.72 µs | 227 s | 16 | 109.32 | -55.8 | 1.76 µs | 255 s |
| 7 | -22.85 | -67.4 | 1.64 µs | 210 s | 17 | -52.80 | -60.4 | 1.96 µs | 268 s |
| 8 | -43.66 | -76.1 | 1.84 µs | 270 s | 18 | 62.64 | -65.0 | 1.96 µs | 270 s |
| 9 | -139.47 | -54.3 | 1.72 µs | 271 s | 19 | 190.97 | -52.2 | 1.92 µs | 273 s |
| 10 | -126.92 | -54.9 | 1.92 µs | 293 s | 20 | -43.28 | -62.4 | 1.76 µs | 245 s |

Every sample settled. The offsets run from -139.5 to +191.0 ps (mean -7.5 ps, standard deviation 93.6 ps), so phase_error_mismatch is met, with 59 ps to spare at seed 19. The multiplier's offset is M gm1 ΔVT over Icp, and gm1 did not change with C1, so the spread is close to the first build's. Mismatch brings the spur up to -52.2 dBc (seed 19), 17 dB inside ref_spur. The samples took 203 to 309 CPU-seconds, 5160 s for the row, while other simulations shared the machine.

The run at slow also ran 20 samples, since `signoff sim` runs a row's samples at the corner that it is given. They are not judged by the row, which holds at tt, but they gave -128.2 to +195.2 ps (standard deviation 92.8 ps) and every sample settled.

The explicit R was later cut so that R is the plan's 4 kΩ at tt again (failure note 'Loop filter: halving C1 raised R and put the gain over its window at fast'). The figures above are from before that change; the README's CI run gives the figures after it.
