# Loop filter: halving C1 raised R and put the gain over its window at fast

## Failure

After C1, C2 and C3 were halved (the note on the filter's zero), `.ci/run` ran the gain bench at fast and gave gain_ratio_max 1.2774 in band 8, against at most 1.27. Before the change the same row read 1.134 at fast (README, commit 8c70719).

`signoff sim signoff/empress.toml gain --corner X` on the halved filter (R unchanged, this machine, three runs at once):

| corner | r_ohm | rexp_ohm | rmult_ohm | ratio_min | ratio_max |
|---|---|---|---|---|---|
| tt | 4436.6 | 1778.0 | 2658.6 | 1.0976 | 1.1300 |
| slow | 4941.6 | 2033.1 | 2908.5 | 0.8601 | 0.9562 |
| fast | 3892.9 | 1511.4 | 2381.5 | 1.2358 | 1.2774 |

## Cause

The multiplier's series resistance is (1 + C_B/C1)/(16 gm1). With C1 halved, C_B weighs twice as much against it, so R_mult at 1 MHz, where the gain bench reads R, rose by about a fifth, and with it the whole R by 11 % at tt. The filter note had recorded R at 4.46 kΩ against the plan's 4 kΩ and left it. The gain is Icp · R · Kvco/f, so it rose by the same fraction, and fast had the least room.

## Fix

The explicit resistor R1 was cut from L 4.955 to 3.68 µm (xhigh_po, W 5.73 µm), 1.78 to 1.35 kΩ at tt, so that R is the plan's 4 kΩ again at tt (R_mult is unchanged). This centres the gain in its window at the three corners. Before choosing, the linear loop of the model bench was run on the committed parameter files with lpf_r scaled (`python3 benches/characterise.py model --params FILE --vdd V`, model):

| lpf_r scale | corner | bw_min to bw_max (MHz) | peaking (dB) | settle_bound_us |
|---|---|---|---|---|
| 1 | tt / slow / fast | 1.142-1.242 / 0.854-1.030 / 1.251-1.373 | 1.24 / 1.30 / 1.40 | 7.72 / 8.92 / 6.44 |
| 1 | slow_cold / fast_hot | 1.170-1.563 / 0.864-0.957 | 1.02 / 1.90 | 9.64 / 6.72 |
| 0.86 | tt / slow / fast | 1.085-1.178 / 0.812-0.974 / 1.196-1.309 | 1.35 / 1.42 / 1.53 | 7.32 / 8.44 / 6.08 |
| 0.86 | slow_cold / fast_hot | 1.105-1.467 / 0.834-0.921 | 1.11 / 2.06 | 9.28 / 6.68 |
| 0.754 | tt / slow / fast | 1.044-1.131 / 0.782-0.934 / 1.156-1.263 | 1.45 / 1.52 / 1.63 | 7.00 / 8.08 / 5.72 |
| 0.754 | slow_cold / fast_hot | 1.057-1.398 / 0.812-0.895 | 1.19 / 2.19 | 8.96 / 6.60 |

Every row at tt, slow and fast holds at each scale. At the crossings the trade is between the bandwidth at slow_cold (over 1.4 MHz at scales 1 and 0.86) and the peaking at fast_hot (over 2 dB at 0.86 and 0.754); both come from the gain's spread with temperature, which the V2I's temperature design (third review, findings 34 and 38) is to narrow. The plan's R was taken.

## Figures after the fix

- `signoff sim signoff/empress.toml gain --corner fast`: r_ohm 3511.1 (rexp_ohm 1129.6, rmult_ohm 2381.5), ratio 1.1147 to 1.1523, icp_low_min_ua 117.83 (unchanged, the pump is not touched).
- `make params CORNER=X` for tt, slow, fast, slow_cold and fast_hot on the new resistor; lpf_r is 1122.9 to 1525.2 Ω, the other entries barely moved. The model on those files (`make model-crossings` and the same command on tt, slow and fast, model): bw 1.041-1.128 / 0.779-0.931 / 1.153-1.260 MHz, peaking 1.46 / 1.53 / 1.63 dB, settle_bound_us 7.00 / 8.04 / 5.72 at tt / slow / fast; at slow_cold bw 1.054 to 1.393 MHz, peaking 1.19 dB, settle_bound_us 8.96; at fast_hot bw 0.811 to 0.893 MHz, peaking 2.20 dB (over 2 dB, pending as crossing-peaking-hot), settle_bound_us 6.60. Every ratio locks at both crossings, including N = 16 from node A at vdd at fast_hot.

R_mult is now about two thirds of R at tt (2.66 of 4.0 kΩ), against the plan's 0.5 to 0.6. The static phase error over mismatch rests on R_mult's share, and the pump bench's 20 samples at tt judge it by phase_error_mismatch (README's CI run).
