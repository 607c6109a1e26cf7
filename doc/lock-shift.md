# Lock from the codes beside the kept one

`make -j 6 lock-shift` runs the loop bench's settling run from the preset codes on either side of the one that the logic's level search keeps, at tt, slow and fast, with the transistor cycles left out (EMPRESS_SETTLE_ONLY=1, so monitor_count and power are not judged). Each run is `signoff sim benches/shift.toml loop --corner X` with EMPRESS_START_SHIFT at -1 or +1, in its own folder under build/signoff/shift_X_S, and its rows are read by `benches/rows.py`.

Run once on this machine, the six at once, on the committed circuits of the halved filter with R at the plan's 4 kΩ, the extracted ring, the boost sequence with BOOST_SETTLE_CYCLES = 16 and the KLU solver (the commit that adds this note). The kept codes are those of the README's CI run: 11 at tt (+13.4 mV), 14 at slow (-4.4 mV) and 7 at fast (-23.0 mV).

| corner, shift | band | start code | start from the lock point | settled at | run | lock_wander_ps | phase_error_ps | step_error_pct (model_agreement, at most 20) | settle_resolution_ps | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -1 | 13 | 10 | -36.5 mV | 4.48 µs | 6.92 µs | 0.155 | -5.97 | 18.5 | 0.101 | 559 |
| tt, +1 | 13 | 12 | +63.3 mV | 5.36 µs | 7.92 µs | 0.049 | -6.27 | 34.8, missed | 0.078 | 609 |
| slow, -1 | 15 | 13 | -51.8 mV | 4.92 µs | 6.92 µs | 0.302 | -19.28 | 29.2, missed | 0.028 | 542 |
| slow, +1 | 15 | 15 | +125.9 mV | 6.48 µs | 8.92 µs | 0.281 | -19.00 | 118.5, missed | 0.148 | 653 |
| fast, -1 | 10 | 6 | -75.3 mV | 3.08 µs | 5.96 µs | 0.008 | 0.010 | 55.0, missed | 0.194 | 561 |
| fast, +1 | 10 | 8 | +29.3 mV | 3.80 µs | 5.96 µs | 0.011 | 0.007 | 14.4 | 0.209 | 546 |

Every start settles by the rule well within the 12 µs limit, and lock_wander_ps and phase_error_ps meet lock_typical, lock_corners and phase_error in all six. Before the filter's zero was raised and boost moved, neither tt start settled within 12 µs (the pending item loop-start-bound, now removed).

## model_agreement from the shifted starts

The linear loop, started from the same offset and the same node levels at the release, misses the settling run by more than 20 % of the 1 ns step in four of the six runs. step_error_pct is the largest difference over the first offset, 1 ns in every run, while a start tens of millivolts away first swings the offset by 2 to 4 ns. The largest difference comes 0.44 to 0.76 µs after the release, in that swing: at fast, -1, the run peaks at 4276 ps at 0.32 µs where the model peaks at 3800 ps, and the run then falls faster, so the difference is 553 ps, 13 % of the swing but 55 % of the step. The misses grow with the start's distance: 14.4 and 18.5 % from 29.3 and 36.5 mV, 29.2 % from 51.8 mV, 34.8 and 55.0 % from 63.3 and 75.3 mV, and 118.5 % from code 15, which sits on its own higher level, 125.9 mV away. Three of the four misses start beyond the 50 mV release bound that the logic keeps to. What in the transistors' large-signal path (the multiplier's class-A current, the oscillator's exponential tuning law against the model's linear one, the pump's mismatch with its own current) makes the difference was not run apart, and no change has been tried; the item stands in `signoff/pending` as lock-shift-model-agreement. The row itself is met from the code that the logic keeps at each corner (README).
