# Loop: the linear model misses the settling run when boost ends before the release

The settling run now follows the logic's sequence: boost is high from the operating point and falls BOOST_SETTLE_CYCLES reference cycles before the release, while the preset still holds the kept code's level. It was run at tt on the extracted ring (`signoff sim signoff/empress.toml loop --corner tt`, commit 10c5169, with BOOST_SETTLE_CYCLES = 4 written into a working copy of the package for the run, since the committed package holds no such count yet). The run settled at 6.36 µs (lock_wander 0.29 ps, phase error -1.90 ps), but the linear loop from the same start missed its offsets by 731 ps, 73 % of the 999 ps step, against the 20 % of model_agreement.

## What the run shows

Boost fell at 74.5 ns with the preset at code 11 (998.1 mV). vctrl fell to 974.3 mV within 25 ns and the preset took it back to 990.6 mV by the release at 234.5 ns, 160 ns later, with node A at 987.5 mV. At the release node A dipped by 20 mV for about 10 ns. From there the offset fell from 999 ps to 508 ps in 0.24 µs and then decayed without overshoot, while the linear loop, started with every filter node at vctrl's level at the release, overshot to -415 ps at 0.64 µs. The same bench with boost low throughout (the old sequence, same fit runs) overshot to -859 ps, as its linear loop did, and did not settle within 12 µs.

## Cause, as far as read

The run does not save node B, so the multiplier's state at the release was not read. The lpf note on boost's fall measured node B 62.9 to 103.1 mV lower 1 µs after boost ends at the five corners, with no preset. If node B is still on its way there when the pump's first 1 ns pulses arrive, the multiplier does not act as the linear model's C1, and the run's slow approach without overshoot is what a smaller integrating capacitor gives. Four reference cycles were also not enough for the preset to bring vctrl back to the code's level (7.4 mV short at the release).

## Fix

- The logic holds the release BOOST_SETTLE_CYCLES = 16 reference cycles after boost's fall (`rtl/pll_ctrl_pkg.sv`), long enough for node B to reach its unboosted level with the halved filter (the lpf note on boost's step: boost_step_mv within 0.03 mV at five corners).
- The linear loop starts from node A, vcp and vctrl as the settling run has them at the release, each its own level (`Loop.phase_step` takes one level or the three), instead of every filter node at vctrl's level. A unit test checks that vctrl alone moves the phase at once and node A alone does not (`tests/test_measure.py`).

With both, on the halved filter with R at the plan's 4 kΩ, `signoff sim signoff/empress.toml loop --corner X` (three corners at once, before the KLU solver) gave step_error_pct 9.01, 8.72 and 8.84 % at tt, slow and fast against the 20 % of model_agreement, with boost_step_mv -0.0024, -0.011 and -0.0030 mV from the operating point to the release, and the settling runs settled at 4.40, 3.84 and 3.16 µs from codes 11, 14 and 7 (+13.4, -4.4 and -23.0 mV from the lock point).
