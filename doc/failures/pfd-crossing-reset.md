# pfd: reset overlap at the temperature crossings

The plan's budget for the detector's reset overlap is 250 to 400 ps. The timing bench at the crossings (`make crossings` on the circuits of commit 07f169f, schematic with wire loads) gives the same figures as the earlier `make crossings-blocks` run:

| corner | reset_ps |
|---|---|
| slow_cold | 459.6 |
| fast_hot | 244.8 |
| slow_lowrc | 333.6 |
| fast_highrc | 281.7 |

The locked corners give 307, 334 and 282 ps at tt, slow and fast. Every locked row of the detector is met at all four crossings (late flags and the pump held off with en low).

The overlap is the time that a weak PMOS (L 0.25) takes to charge the reset node, plus the gates around it. The locked corners pair slow transistors with 125 °C and fast ones with -40 °C, and at 1.71 to 1.89 V the threshold's rise at cold partly cancels the mobility's rise, so the spread stays at × 1.18. The temperature crossings pair them the other way: ss at -40 °C and 1.71 V has the highest thresholds and the least overdrive, and ff at 125 °C has the lowest. The overlap then spreads by × 1.88 (244.8 to 459.6 ps), more than the × 1.6 that 250 to 400 ps allows, so no delay that scales with the gates fits both ends.

We left the detector as it is. The overlap is long enough at fast_hot to leave no dead zone (up and dn both rise at a zero phase error), and at slow_cold it only lengthens the time both sources are on. That raises the pump's share of the reference spur and of the mismatch offset, whose benches (the detector, pump and multiplier bench) are not built. An overlap that tracks the pump's own switching needs a reset delay built from a current that is flat over temperature, which the bias does not give (its current rises × 2.4 from slow_cold to fast_hot). The item is open.
