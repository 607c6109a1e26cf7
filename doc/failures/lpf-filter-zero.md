# Loop filter: the zero too low for the tail to settle

In the first build the multiplied C1 was 420 pF with R near 4 kΩ, so the filter's zero sat at about a ninth of the crossover and the loop's slowest closed-loop pole just above it. After release the phase then decays in a slow tail, whose size grows with the start gap. The logic releases the loop within half a code step and one count of the 64-cycle window of the lock point, about 50 mV at N = 16. From 50 mV the linear loop reached the end of the settling rule's 2 µs hold at 12.20, 14.40 and 10.00 µs at tt, slow and fast (evaluation below), against the 10 µs that leaves the transistor run's 12 µs room for the model's error. On the extracted ring the settling run at tt already missed from 13.4 mV (`doc/failures/loop-settle-extracted-tt.md`).

## Change

C1, C2 and C3 are halved together, so that the poles keep their places against the raised zero. R, R3, the multiplier's mirror and its bias are unchanged.

| capacitor | before | after | area before | area after |
|---|---|---|---|---|
| C1 (cap_mim_m3_1, 26.8 x 26.8 µm) | 18 units, 26.2 pF | 9 units, 13.1 pF | 12928 µm² | 6464 µm² |
| C2 (27.2 x 27.2 µm) | 4 units, 6 pF | 2 units, 3 pF | 2959 µm² | 1480 µm² |
| C3 (23.97 x 23.97 µm) | 2 units, 2.2 pF | 1 unit, 1.1 pF | 1149 µm² | 575 µm² |
| filter | | | 17037 µm² | 8518 µm² |

The areas are units x W x L of the drawn MIM, without spacing.

## Evaluation before the change

The scale was chosen on the linear loop of `benches/characterise.py` (model_loop and settle_end) on the committed parameter files of commit a57d2bd, with lpf_c1, lpf_c2 and lpf_c3 scaled and lpf_c_b held. Every band whose lock level at N lies in 0.5 to 1.2 V was taken, not only the bands that the logic keeps, each started 50 mV above its lock level with no phase error.

| scale | corner | end of the hold | bandwidth | peaking |
|---|---|---|---|---|
| 1 | tt | 12.20 µs | 1.014 to 1.152 MHz | 0.88 dB |
| 1 | slow | 14.40 µs | 0.790 to 0.974 MHz | 0.89 dB |
| 1 | fast | 10.00 µs | 1.101 to 1.265 MHz | 1.01 dB |
| 0.6 | slow | 10.00 µs | 0.812 to 0.983 MHz | 1.21 dB |
| 0.5 | tt | 7.68 µs | 1.080 to 1.208 MHz | 1.31 dB |
| 0.5 | slow | 8.80 µs | 0.834 to 1.003 MHz | 1.34 dB |
| 0.5 | fast | 6.40 µs | 1.214 to 1.372 MHz | 1.46 dB |
| 0.5 | slow_cold | 9.60 µs | 1.001 to 1.499 MHz | 1.15 dB |
| 0.5 | fast_hot | 6.72 µs | 0.847 to 0.941 MHz | 1.96 dB |

A scale of 0.6 reaches 10 µs at slow with nothing to spare, so 0.5 was taken.

## Figures after the change

`signoff sim signoff/empress.toml model --corner X` and `signoff sim signoff/empress.toml pump --corner X` on commit 85b8e56 (ring extracted, other blocks schematic) gave:

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| settle_bound_us (model) | 7.72 | 8.92 | 6.44 | at most 10 |
| bw_min_mhz to bw_max_mhz (model) | 1.142 to 1.242 | 0.854 to 1.030 | 1.251 to 1.373 | 0.7 to 1.4 |
| peaking_db (model) | 1.243 | 1.298 | 1.405 | at most 2 |
| jitter_ps (model, estimate) | 9.32 | 10.76 | 8.42 | at most 15 |
| lock_time_us (model and RTL) | 24.02 | 24.02 | 24.02 | at most 30 |
| spur_dbc | -99.8 | -102.0 | -91.0 | at most -35 |
| phase_error_ps over 20 mismatch samples | -139.5 to +191.0 | | | within ±250 |

Every row of the model and pump benches is met at tt, slow and fast. The model bench's figures differ from the evaluation's, since the bench takes only the bands that the logic keeps, on parameters measured from the new circuit. The multiplier bench (`signoff sim signoff/empress.toml multiplier --corner X`, same commit) gives ceff_10k_pf 209.7, 235.5 and 185.4 pF.

The parameter files `tests/cases/params_tt.txt`, `params_slow.txt` and `params_fast.txt` were then remade by `make params CORNER=X` on the same commit, and only the filter's entries moved. The logic bench on them (`signoff sim signoff/empress.toml logic`) ran its 24 cases with no failure and no unknown output after reset.

With C1 halved, C_B weighs twice as much against it, and the multiplier's series resistance, (1 + C_B/C1)/(16 gm1), rose from 2.24 to 2.68 kΩ at tt (rmult_100k_ohm of `signoff sim benches/lpf.toml ac --corner tt` on commits a57d2bd and 85b8e56). R with it is 4.46 kΩ rather than the plan's 4 kΩ (4.02 kΩ before). The linear loop carries this through the fitted C_B, so the figures above include it, but R was not trimmed back.

## Left open

- The transistor settling runs (`make lock` and `make lock-shift`) have not been run on the new filter.
- At the crossings the evaluation gives a bandwidth of up to 1.499 MHz at slow_cold (1.440 MHz with the first filter, already over 1.4 MHz) and peaking of 1.96 dB at fast_hot. The model bench was not run at the crossings.
- The lpf benches (pulse, release, servo) have not been rerun on the smaller capacitors.
