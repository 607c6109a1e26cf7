# logic bench: the held-band case judged its own ramp

The held-band case calibrates at N = 30 with one corner's parameter file, then moves every parameter to a second corner's file and back, with relock_en high. The band must keep lock, or lose it and regain it. The bench's rule that locked may stay high for at most 40 cycles with the feedback more than 2.0 ns from the reference applies throughout.

## Symptom

held_band_slow_cold_slow failed with "locked stays high with the loop out of step for 41 cycles" at 38.26 µs, during the ramp from slow_cold to slow. It ran with the parameter files made before the pump's reference moved to the V2I and with the measured pump table, and held band 15.

## Cause

The ramp moved the parameters in 100 steps of 200 ns, so 165 °C took 20 µs. The loop follows a frequency ramp with a phase lag that grows with the ramp's rate, and here the lag reached 2.4 ns. A die's thermal time constants are milliseconds or longer, so the ramp was wrong for what the case shows, and the check was right.

## Fix

Each ramp now takes 1000 steps of 200 ns (200 µs). The check is unchanged. The case takes about 3 CPU-minutes instead of 22 s.

| parameter files | ramp | band | largest offset with locked high | result |
|---|---|---|---|---|
| before this change (commit b90c0d1) | 20 µs | 15 | 2.425 ns | fail, 41 cycles out of step |
| before this change | 200 µs | 15 | 0.416 ns | pass |
| remade at commit bcf4159 | 20 µs | 14 | 1.433 ns | pass |
| remade | 200 µs | 14 | 0.246 ns | pass |

Runs: the bench's held_band case alone in Icarus, slow_cold to slow, model. The 20 µs rows come from a scratch copy of the bench with 100 steps.
