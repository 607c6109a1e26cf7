# Loop: the settling run at tt on the extracted ring

On the extracted ring the loop at tt keeps band 13 at N = 30 with its lock at 984.7 mV, and the logic's preset search gives code 11, whose level is 998.1 mV, 13.4 mV above the lock point. The settling run from there (`signoff sim signoff/empress.toml loop --corner tt`, extracted ring, the other blocks on transistors, oscillator and divider fitted) had not settled when it stopped at its 12 µs limit. The ten-cycle means last moved by more than 2 ps at 10.08 µs, so the quiet stretch held 1.96 µs of the 2 µs that the rule asks for, one reference cycle short. lock_typical, lock_corners and phase_error have no figure at tt.

The loop has locked by then. vctrl is within 0.02 mV of 984.69 mV from 6.4 µs on, the offset sits at -2.1 to -2.3 ps from 10.1 µs on, and the 32 transistor cycles that follow meet their rows (count 30 in every cycle, correction +1, cycles_walk_ps 12.3, model_agreement 9.87 %). At slow (start 4.5 mV below the lock point) and fast (23.0 mV below) the runs on the extracted ring settle and meet every loop row (lock_wander_ps 1.14 and 0.74, phase_error_ps -10.97 and 1.95).

## Cause

Node A, the multiplied C1, starts at the code's level and takes the R·C1 tail to follow vctrl down: 3.6 mV above vctrl at 1.6 µs, 0.4 mV at 4.0 µs. Each millivolt of that gap holds a phase offset while the pump charges C1, so the phase tail's size goes as C1 times the start gap over Icp. The linear model from the same start and the same measured filter puts the last loud edge at 8.04 µs, and the transistor run's tail decays more slowly (about 2.0 µs against 1.45 µs between 6 and 8 µs). The start gap is set by the preset code grid, whose codes lie about 47 mV apart in this window, so a gap of 13.4 mV is not an outlier. On the schematic with its wire loads the same corner kept code 10 at -8.3 mV and settled at 7.28 µs.

The offsets also sit on a grid of about 2.5 ps in this run (the value alternates between two levels while the true offset lies between them), which moves a ten-cycle mean by up to 0.5 ps. That is small against the tail but part of the last loud edges.

## Fix

Three changes, each in its own note:

- The filter's zero was raised: C1, C2 and C3 halved, and R brought back to the plan's 4 kΩ at tt (the notes on the filter's zero and on the gain after halving C1). The model bench's settle_bound_us, from ±50 mV over every (band, N) kept, is 7.00, 8.04 and 5.72 µs at tt, slow and fast on the committed parameter files, judged by the row settle_bound.
- The offsets are timed without the grid (the note on the offset grid): settle_resolution_ps 0.092 at tt.
- The settling run follows the logic's boost, which now ends 16 cycles before the release (the note on boost ending before the release).

The first run with all three at tt (`signoff sim signoff/empress.toml loop --corner tt`, before the KLU solver), from the same code 11, 13.4 mV above the lock point, settled at 4.40 µs within a 6.92 µs run: lock_wander_ps 0.078, phase_error_ps -6.06, step_error_pct 9.01, and the 32 transistor cycles count 30, correction +1, cycles_walk_ps 14.6, monitor_error 0, power 11.45 mW. slow and fast settled at 3.84 and 3.16 µs. The README's CI run gives the figures that land.
