# loop: the transistor cycles at slow and fast did not start in lock

The transistor cycles start from the settling run's filter state, and the settling run's oscillator is a model fitted at that corner. In the first loop bench the fit came from two pre-runs of the whole core that held vctrl with the preset driver, each started by .ic at its code's nominal level (0.45 V + 50 mV a code). At slow the ten transistor cycles then led by more and more (38, -49, -129 ... -325 ps), and vctrl fell 6.8 mV before the lead turned at the tenth cycle. At fast they lagged by 128 ps with vctrl 1.8 mV higher. At Kvco/f of 0.29 /V, 6.8 mV is 0.19 % of frequency, and 1.8 mV at fast is 0.07 %. At tt the same runs stayed within 17 ps.

## Cause

The driver's own level lies far from the nominal one at slow and fast (code 8 gives 1097 mV at slow, 851 mV at tt and 729 mV at fast, from the loop bench's operating point in preset). In the pre-runs vctrl was therefore still slewing from its .ic towards the driver's level during the 40 to 100 ns window in which (vctrl, f) was averaged, and the V2I and ring follow vctrl with a lag of several nanoseconds, so each point paired a frequency with a vctrl that the ring had not yet reached. A scratch pre-run at slow (band 14, code 3 with its .ic at 600 mV, the old bench's deck through `signoff sim`) showed vctrl rising from 702 to 740 mV across the window while the frequency trailed it. At fast the level lies below nominal, which gives the opposite sign. That case was not simulated.

The I_fix filter, suspected first, accounts for little. The V2I and ring alone at slow, with vctrl at 666 mV through 6 kOhm, ran at 526.452 MHz with the preset low and at 526.529 MHz with it high (0.015 %), with no drift over 1 µs (scratch deck through `signoff sim` at slow).

## Fix

The fit runs are now the transistor cycles' own deck: the whole core with 50 steps an oscillator cycle, the same loads and reference path, the preset low with the I_fix filter in place, the detector off, and vctrl left on the filter from .ic 15 mV either side of the lock point's estimate. vctrl moves by under 20 µV over such a run, and the frequency is taken over 60 to 120 ns. The cycles are now 32 and are judged against the linear model's response to the same test step (cycles_walk_ps).

| change | result |
|---|---|
| linear f(vctrl) through two preset codes 58 mV apart, the lock point 58 mV outside them | slow: -233 ps after ten cycles |
| codes chosen to bracket the lock point (605 and 722 mV), ln f interpolated | slow: -320 ps after ten cycles |
| fit runs of the whole core as the cycles run, 32 cycles against the linear model | cycles_walk_ps 11.1 / 15.3 / 18.6 at tt / slow / fast |

The last row comes from `make lock CORNER=tt`, `CORNER=slow` and `CORNER=fast` (schematic, transistor cycles).
