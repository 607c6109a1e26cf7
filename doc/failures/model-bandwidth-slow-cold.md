# Loop model: bandwidth over 1.4 MHz at slow_cold

The model bench in `make crossings` (on the circuits of commit 07f169f) measures every block at slow_cold and fast_hot from the schematic with wire loads and runs the cold starts and the linear loop on those parameters. At slow_cold the greatest bandwidth is 1.439 MHz, in band 13 at N = 25 and 26, against at most 1.4 MHz, so bw_high is missed there. The row bw_high is locked at tt, slow and fast, where it is met (1.137, 0.981 and 1.213 MHz), but the specification's temperature range includes this crossing.

| corner | bw_min_mhz (band, N) | bw_max_mhz (band, N) | peaking_db (band, N) |
|---|---|---|---|
| slow_cold | 0.988 (10, 20) | 1.439 (13, 25) | 0.758 (10, 20) |
| fast_hot | 0.735 (3, 21) | 0.796 (8, 30) | 1.349 (3, 21) |

All figures are model, on the run's own parameters from schematic runs. `make model-crossings`, on the committed parameter files of the circuits before the tail path was scaled, gave 1.440 MHz at slow_cold and 0.736 to 0.798 MHz with 1.347 dB at fast_hot, in the same bands and ratios.

## Cause

The loop gain is k · α · (8 + icp)/15 · R/R_v2i, and the table corrects α per band only. At slow_cold the ring's α changes along a band much more than at the other corners: band 13 has α = 0.615 between its 0.5 V and 0.85 V points and 0.522 above, and band 10 has 0.582 and 0.443 (tt: 0.569 and 0.545, 0.579 and 0.570). The logic keeps the band in which the lock point lies nearest the preset, so some ratios lock low in a band, at 0.69 to 0.79 V, where Kvco/f is 0.46 to 0.52 /V. Band 13 at N = 25 and 26 locks at 0.71 and 0.80 V with code 6 (Kvco/f 0.485 and 0.455 /V in the run above).

The model takes α as the chord between two of the ring's three measured points, so the step in bandwidth between N = 26 and 27 (1.439 to 1.194 MHz) is coarser than the ring's own curve.

## What would change it

Not changed here. The numpy model alone, with the same picks of band and N, gives:

| ICP_TABLE | slow_cold | slow | tt | fast |
|---|---|---|---|---|
| as committed (band 12 and 13 at 6) | 0.988 to 1.440 | 0.844 to 0.981 | 1.027 to 1.137 | 1.096 to 1.213 |
| band 13 at 5 | 0.988 to 1.398 | 0.777 to 0.981 | same | same |

Band 13 at code 5 would bring slow_cold to 1.398 MHz, with bands 8 and 12 at 1.396 and 1.398 MHz, so it leaves almost no margin. The lasting fix is in the circuit that sets α's slope along a band at the cold corner, the ring's tail and the V2I's tuning share, or a ring with more measured points so that the table can be judged where each ratio locks.
