# loop: the pump and filter run found the bias at a false point at fast

The loop bench's pump and filter run (`pump_and_filter` in benches/characterise.py) gives the linear model its pump current and filter, which step_error_pct (model_agreement) and cycles_walk_ps (loop_walk) compare with the transistor runs. In the first whole CI run with the model bench, model_agreement was missed at fast: 24.16 % against 20 %, with 3.87 % at tt and 2.76 % at slow (`.ci/run` on a clean clone of commit 07f169f).

## Cause

The run has three copies of the bias, and at fast each found its operating point with the xhigh_po degeneration node at 5.2e8 V and pbias at 0.68 V, a false solution of the resistor's voltage-dependent body. The bias then sourced several times its current, ib_v2i sat at 1.21 V (0.76 V at tt), and the pump, on its V2I's iref, gave 197 µA where the core's own pump gives about 159 µA. The model therefore ran with a loop gain about 24 % too high. The V2I's check looked at tune_src alone, which sat at a plausible 0.32 V, so nothing refused the point. The same run at tt and slow found the true point. The pump bench, which takes its pump current and filter from the same run, was affected in the same way at fast.

## Fix

The run now refuses a point whose degeneration node lies outside 0.02 to 0.3 V, and then runs again with node sets on each bias copy (degeneration node 0.09 V, nbias 0.65 V, pbias vdd - 0.7 V). The node sets are not given from the start: with them in every run, five of the pump bench's 20 mismatch samples at tt gave a flat filter response that the fit could not use ("the fit lost every element's influence on the responses", in the second CI run, commit e630501), while the plain start had served those samples. With the plain start first, those samples fit again (seeds 1, 7 and 14 run by hand from that CI run's headers) and the fast corner takes the second start. On the CI run's own header and netlist, with the CI run's settling offsets (`pump_and_filter` called by hand with the run's code and lock level, and the model started as the bench starts it):

| corner | pump current (up, dn) | step_error_pct |
|---|---|---|
| tt | 149.0, 149.4 µA (148.8, 149.2) | 3.81 (3.87) |
| slow | 100.5, 100.8 µA (100.3, 100.6) | 2.77 (2.76) |
| fast | 159.1, 158.9 µA (197.1, 197.6) | 10.19 (24.16) |

The CI run's figures are in parentheses. The tt and slow figures differ slightly because the run by hand took the fit runs' lock level rather than the bench's first estimate.
