# loop: the transistor cycles at slow and fast do not start in lock

At slow the ten transistor cycles start from the settling run's filter state with a 20 ps test step, but the feedback then leads by more and more: 38, -49, -129 ... -325 ps, and vctrl falls by 6.8 mV before the lead turns back at the tenth cycle (`signoff sim` of the loop bench at slow, second-code pre-run at 605 mV bracketing the lock point at 666 mV). The pump's kicks follow the offsets with the right sign, so the loop is correcting; it starts off its lock point. 6.8 mV at Kvco/f of 0.29 /V is about 0.19 % of frequency. At fast the feedback lags instead, by 128 ps after ten cycles, with vctrl 1.8 mV higher (0.07 %). At tt the same runs stay within 17 ps of the settled error.

Attempts:

| change | cycles_last_error_ps at slow |
|---|---|
| linear f(vctrl) through two codes 58 mV apart, the lock point 58 mV outside them | -233 |
| codes chosen to bracket the lock point (605 and 722 mV), ln f interpolated | -320 |

The fit is not the cause. The pre-runs hold the preset high, which bypasses the V2I's I_fix filter, while the transistor cycles run with the preset low and the filter in place; a DC difference of I_fix between the two at 125 °C would give this. It has not been simulated yet.
