# Icp table: gain window and current floor

The table must hold Icp · R · Kvco/f at the preset inside × 0.70 to × 1.27 of 150 µA × 4 kΩ × 0.31 /V in every band at tt, slow, fast, slow_cold and fast_hot, and emit no code whose Icp at vctrl = 0.5 V falls under 120 µA at its corner. With Icp taken from itail, neither k nor the code changes the gain per unit of Icp at 0.5 V, R · Kvco/f · itail(0.85) / itail(0.5), and the two conditions together need it under 1968 Ω/V. It is 1850 Ω/V in band 8 at tt and 2340 and 3150 Ω/V in bands 8 and 0 at slow_cold, so the two cannot both hold.

Attempts, with the gains from `make bench-cp-gain` at the five corners (the first from the same measurements in scratch runs):

| table | gain ratio, lowest to highest over 80 band-corner pairs | lowest Icp at 0.5 V (µA), corner |
|---|---|---|
| icp 7 in every band | 0.81 (band 15, fast_hot) to 1.60 (band 0, slow_cold) | 94.4, slow_cold |
| codes for the gain window (kept): 4 4 4 4 4 5 5 5 5 5 6 6 6 6 5 5 | 0.703 (band 15, fast_hot) to 1.283 (band 0, slow_cold) | 75.8, slow_cold |
| codes for the floor at slow_cold: icp 11 in every band | up to about × 2.0 at slow_cold (band 0), × 1.4 to × 1.5 in bands 7 to 10 | 120.1, slow_cold |

We kept the gain window, which holds the specification's bandwidth row, and leave the floor open. The floor came from the mismatch budget (σ of the offset grows as Icp falls), so the pump and multiplier bench's 20 samples must run at the lowest Icp this table gives at its corner, 75.8 µA at 0.5 V at slow_cold and 95.4 µA at tt.

With the kept table bands 0 and 1 at slow_cold are 1.0 and 0.02 % over the window, and band 15 at fast_hot is inside by less than a rounding step. None of the three is used by any ratio at its corner. What leaves no room is temperature, which the ratio does not cancel: the ring's α rises at cold in the low bands, and the native tuning device's 1/gm is about 1.4 times R_v2i, so the V2I's transconductance falls by a quarter from slow_cold to slow. The loop-gain note has the figures.

The loop's configuration judges the floor in its row icp_floor, over bands 0, 8 and 15, which include band 0 and so the table's lowest code. With the kept table the row is missed at all three of its corners: 95.4, 84.2 and 117.7 µA at tt, slow and fast (`signoff sim signoff/empress.toml gain --corner X`, schematic), the figures of the full runs.
