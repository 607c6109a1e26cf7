# Loop: the linear model misses the settling run from the codes beside the kept one

`make -j 6 lock-shift` starts the settling run from the preset codes either side of the one that the logic keeps, at tt, slow and fast. All six runs settle and meet the lock rows, but the linear loop, started from the same offset and node levels, misses model_agreement (20 % of the 1 ns step) in four: 34.8, 29.2, 118.5 and 55.0 % from starts of +63.3, -51.8, +125.9 and -75.3 mV. From -36.5 and +29.3 mV it gives 18.5 and 14.4 %. `doc/lock-shift.md` has every figure.

## Cause, as far as read

The largest difference comes 0.44 to 0.76 µs after the release, in the first swing of 2 to 4 ns that a start tens of millivolts away causes, and grows with the start's distance. Relative to the swing the difference was 11 and 13 % in the two runs read that way (tt +1 and fast -1). What in the large-signal path makes it (the multiplier's class-A current, the fitted oscillator's exponential tuning against the model's linear gain, the pump's current at the swing's extremes) was not run apart.

## Attempts

None yet. Three of the four misses start beyond the 50 mV that the logic releases within. The item stands in `signoff/pending` as lock-shift-model-agreement.
