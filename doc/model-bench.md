# Model bench

The bench `model` of `signoff/empress.toml` runs `benches/characterise.py model` once at each of tt, slow and fast. It judges the loop's bandwidth and peaking, the ratios that lock and the cold start's lock time on models fitted at that same corner, and it calls the jitter budget at N = 30. Every figure it prints is a model figure. The block parameters under it come from transistor runs of the schematics with estimated wire loads.

## What it runs

1. The parameter script's own runs (`benches/params.py`, two simulations at once) measure every block through the corner's header and netlist, and write `params.txt` into the run folder in the format of `tests/cases/params_*.txt`.
2. pll_ctrl is closed around the real-number block models in Icarus on that file (the logic bench's cold case, compiled once into the run folder). Each run waits up to 60 µs for the lock flag and then holds for 10 µs. The starts are listed below.
3. The linear loop (`model/loop.py`) is built for every (band, N) that the default cold starts kept. It prints the worst bandwidth and peaking with the band and ratio that set them, and the latest time to the settling rule from the release bound (settle_bound_us).
4. The jitter budget (`benches/noise.py`) is called for N = 30 in the band and at the lock level that the logic kept. Without that module the bench fails after it has printed its other figures.

| start | plusargs | ratios |
|---|---|---|
| power-up, every filter node at 0 V | none | every N from 16 to 30 |
| node A at 0 V, the other nodes at vdd | `+vctrl_start=VDD +node_a_start=0` | 16, 23, 30 |
| node A at vdd, the other nodes at 0 V | `+node_a_start=VDD` | 16, 23, 30 |
| first feedback edge 0.85 of a reference period late | `+release_phase=0.85` | 16, 23, 30 |
| first feedback edge 0.85 of a reference period early | `+release_phase=-0.85` | 16, 23, 30 |

Node A at 0 V with the rest at 0 V is the power-up start itself, so the node A cases set node A against the other nodes. The release phase moves the divider's first edge by that share of N oscillator cycles, so the detector starts with a lag or a lead of about 34 ns.

lock_time_us is the latest lock over all 27 runs. It is not printed when a run did not lock within 60 µs, and the row then fails as unmeasured. ratios counts the power-up starts that locked and then held lock with clk_out within 0.1 % of N × 25 MHz. A run that does not finish counts as not locked, and an Icarus crash fails the bench.

## The divider's release phase

We swept the release phase from -0.95 to +0.95 of a reference period at N = 16, 23 and 30 on the committed parameter files of tt, slow and fast (`vvp` of the logic bench's cold case with `+release_phase`). The lock time is counted in lock windows of 1.28 µs, so it moves in steps.

| corner, N | -0.95 | -0.85 | -0.5 | 0 | +0.5 | +0.85 | +0.95 |
|---|---|---|---|---|---|---|---|
| tt, 30 | 24.02 | 24.02 | 24.02 | 22.70 | 24.02 | 24.02 | 24.02 |
| slow, 16 | 25.34 | 24.02 | 24.02 | 22.70 | 24.02 | 25.34 | 25.34 |
| slow, 23 | 25.34 | 25.34 | 24.02 | 22.70 | 24.02 | 25.34 | 25.34 |
| slow, 30 | 25.34 | 25.34 | 24.02 | 22.70 | 24.02 | 25.34 | 22.70 |
| fast, 30 | 24.02 | 24.02 | 24.02 | 22.70 | 24.02 | 24.02 | 24.02 |

Lock times in µs. The lock takes one or two windows longer once the first error passes about a quarter of a period on either side, and longest near the ends. At +0.95 the lag at slow, N = 30, slipped into a small lead and locked as fast as from no offset, so the very end is not the worst. The bench uses +0.85 and -0.85, the largest offsets of each sign short of that slip. Every longest lock of the sweep was reached at them, except at slow, N = 16, where the lead of 0.95 took one window more than the lead of 0.85.

## The linear loop

Each (band, N) is taken at its lock level, the vctrl at which the band's measured ring points (ln f straight against ln itail between them) and the V2I's fitted line give N × 25 MHz.

- Icp is the pump model's current at the table's code, cp_k(code) × itail × (8 + code)/15, with itail from the V2I at the lock level. The bench fails if the logic set another code than the table's.
- Kvco/f is α/(itail · R_v2i), with α the slope of the band's ring segment at that itail.
- The filter is R (the explicit resistor), the multiplier's fitted impedance ((gm1 + sC_B)/(sC1) + 1)/((M + 1) gm1 + sC_B) from the lpf .ac run at 10 kHz, 100 kHz and 1 MHz, C2, and R3 with C3.

Icp follows itail and Kvco/f follows 1/itail, so within one segment of a band's ring curve the loop gain does not move with N. The bandwidth changes only with the band's α and the table's code.

## Settling from the release bound

The logic releases the loop within half a code step and one count of the 64-cycle window of the lock point, about 50 mV at N = 16. Each (band, N) is therefore started twice from that bound, with every filter node 50 mV above and then 50 mV below its lock level and no phase error (`phase_step` with its start). The offsets are read at every reference edge of a 20 µs run and judged by the loop bench's settling rule (`measure.settling`: the ten-cycle mean within 2 ps of the ten before for 2 µs). The time of a start is the start of its quiet stretch plus the 2 µs hold, that is the end of the hold, when a transistor run would stop.

settle_bound_us is the latest of these over every (band, N) and both signs, printed with the band, ratio and sign that set it, and the row settle_bound judges it against 10 µs at tt, slow and fast. The transistor run's own limit is 12 µs, so the 2 µs between them is left for the model's error. A start that has not settled by the end of its run leaves the figure out, and the row fails as unmeasured. In the linear loop the two signs give the same time, since the response to -50 mV is the mirror image of the response to +50 mV. Each row's two times are written to `loop.csv`.

## Results

From `signoff sim signoff/empress.toml model --corner X`, on the circuits before the tail path was scaled to ten times its current. The figures are model figures on parameters from schematic runs.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bw_min_mhz (band, N) | 1.027 (4, 16) | 0.844 (13, 28) | 1.096 (4, 23) | at least 0.7 |
| bw_max_mhz (band, N) | 1.137 (10, 26) | 0.981 (10, 19) | 1.213 (5, 24) | at most 1.4 |
| peaking_db (band, N) | 0.878 (4, 16) | 0.853 (13, 28) | 1.008 (4, 23) | at most 2 |
| ratios | 15 | 15 | 15 | at least 15 |
| lock_time_us (runs that set it) | 24.02 (release phase ±0.85 at N = 23 and 30) | 25.34 (release phase, five of the six runs) | 24.02 (release phase, all six runs) | at most 30 |
| cpu_s, of which the parameter runs | 558, 471 | 465, 373 | 752, 649 | budget about 660 |

Every run locked and held, with no failed check, at all three corners. The CPU was measured with other simulations sharing the machine. At fast the parameter runs alone take 649 s, so the bench is about 90 s over its share there, and the cold starts and the linear loop take 87 to 103 s at every corner.

`doc/cold_start_tt.png` shows the power-up start at N = 30, tt, from the `lock.csv` of the model bench in the README's CI run (commit 44cda31).

With the tail path at ten times its current (`doc/failures/ring-tail-noise.md`), `.ci/run` on a clean clone of commit 07f169f gave, on the same rows:

| figure | tt | slow | fast |
|---|---|---|---|
| bw_min_mhz (band, N) | 1.025 (4, 16) | 0.843 (13, 28) | 1.094 (4, 23) |
| bw_max_mhz (band, N) | 1.135 (10, 26) | 0.979 (10, 20) | 1.211 (5, 24) |
| peaking_db (band, N) | 0.879 (4, 16) | 0.853 (13, 28) | 1.009 (4, 23) |
| ratios | 15 | 15 | 15 |
| lock_time_us | 24.02 | 25.34 | 24.02 |
| jitter_ps (model, estimate) | 10.79 | 14.47 | 10.05 |
| jitter by source: pump, multiplier, resistors, bias and V2I, ring | 1.29, 2.92, 0.89, 5.70, 8.55 | 1.34, 4.15, 1.28, 8.82, 10.54 | 1.35, 2.90, 0.83, 5.17, 7.96 |
| cpu_s, of which the parameter runs | 595, 414 | 482, 319 | 735, 560 |

The jitter row is met at every corner and its 12 ps stretch row is missed at slow.

With C1, C2 and C3 halved (`doc/failures/lpf-filter-zero.md`), `signoff sim signoff/empress.toml model --corner X` on commit 85b8e56, with the ring extracted from its layout and the other blocks schematic, gave:

| figure | tt | slow | fast |
|---|---|---|---|
| bw_min_mhz (band, N) | 1.142 (9, 21) | 0.854 (15, 29) | 1.251 (4, 21) |
| bw_max_mhz (band, N) | 1.242 (12, 26) | 1.030 (10, 17) | 1.373 (10, 30) |
| peaking_db (band, N) | 1.243 (9, 21) | 1.298 (15, 30) | 1.405 (4, 21) |
| settle_bound_us (band, N, start) | 7.72 (11, 23, +50 mV) | 8.92 (11, 18, +50 mV) | 6.44 (0, 16, +50 mV) |
| ratios | 15 | 15 | 15 |
| lock_time_us (runs that set it) | 24.02 (release phase ±0.85 at N = 16, 23 and 30) | 24.02 (release phase ±0.85 at N = 16 and 23) | 24.02 (release phase ±0.85 at N = 16 and 30) |
| jitter_ps (model, estimate) | 9.32 | 10.76 | 8.42 |
| jitter by source: pump, multiplier, resistors, bias and V2I, ring | 1.34, 3.39, 0.83, 4.76, 7.08 | 1.29, 3.86, 0.93, 5.84, 8.02 | 1.36, 3.11, 0.71, 4.11, 6.47 |
| cpu_s, of which the parameter runs | 1498, 1074 | 1332, 989 | 1933, 1548 |

Every cold start locked and held with no failed check, and every row of the bench is met at all three corners. The tightest is bw_high at fast, 27 kHz under 1.4 MHz. Each (band, N) reached the end of its hold within 0.4 µs of the worst one at its corner. Against the CI run on the extracted ring with the first filter (commit 8c70719: 1.046 to 1.148, 0.790 to 0.974 and 1.107 to 1.226 MHz, 0.87, 0.89 and 1.00 dB), the bandwidth rose by 6 to 13 % and the peaking by 0.37 to 0.41 dB. Halving C1 lowers the damping, and C_B against the halved C1 also raises the multiplier's series resistance, (1 + C_B/C1)/(16 gm1), from 2.24 to 2.68 kΩ at tt (rmult_100k_ohm of `signoff sim benches/lpf.toml ac --corner tt` on commits a57d2bd and 85b8e56), which raises the loop gain. With the wider loop the jitter fell at every corner (10.43, 12.00 and 9.46 ps in that CI run), and the 12 ps stretch row is now met at slow too. The CPU was measured while other simulations shared the machine's cores.

## Crossings

`make model-crossings` runs the cold starts and the linear loop, outside CI and outside signoff, on the committed parameter files of slow_cold and fast_hot (`python3 benches/characterise.py model --params FILE --vdd 1.71`). It makes no parameter runs and no jitter budget.

| figure | slow_cold | fast_hot |
|---|---|---|
| bw_min_mhz (band, N) | 0.988 (10, 20) | 0.736 (3, 21) |
| bw_max_mhz (band, N) | 1.440 (13, 25) | 0.798 (8, 30) |
| peaking_db (band, N) | 0.758 (10, 20) | 1.347 (3, 21) |
| ratios | 15 | 15 |
| lock_time_us | 24.02 | 25.34 |
| cpu_s | 96 | 95 |

The bandwidth at slow_cold is over 1.4 MHz, and N = 16 at fast_hot locks below the window with cal_error raised. Both are described in the failure notes on the slow_cold bandwidth and on band 0 at fast_hot.

## Planted fault

`tests/faults/multiplier_mirror_7.patch` draws the multiplier's x15 mirror (MM2) with 7 units. The matched source still gives 15 units. The lpf .ac run then sees 8 C1 in place of 16 C1 and R_mult near twice its value.

The fault is tried on the row multiplier_c_eff, so that its run is the short .ac deck of the bench `multiplier` (`benches/lpf_ac.sp`, a few CPU-seconds a corner) rather than the model bench. `signoff sim signoff/empress.toml multiplier --corner X` on commit 85b8e56 and on a copy of it with the patch applied and its netlists rebuilt gave:

| ceff_10k_pf | tt | slow | fast | row |
|---|---|---|---|---|
| as drawn | 209.74 | 235.47 | 185.40 | 160 to 260 pF |
| with the fault | 105.60 | 118.51 | 93.39 | |

The fault still moves the model's rows. The parameter script fits the impedance with the drawn ratio of 15, so on the patched copy it gives C1 6.60 pF and R_mult 2.83 kΩ at tt, against 13.1 pF and 2.01 kΩ, and the multiplier's impedance is carried over as measured. The model bench on that copy at tt (`signoff sim signoff/empress.toml model --corner tt`, commit 85b8e56 with the patch) printed bw_min_mhz 1.704, bw_max_mhz 1.856 and peaking_db 1.468, so bw_high fails, and settle_bound_us 6.08. With the first filter the same fault gave 1.734 MHz.

The explicit R was later cut so that R is the plan's 4 kΩ at tt again (failure note 'Loop filter: halving C1 raised R and put the gain over its window at fast'). The figures above are from before that change; the README's CI run gives the figures after it.
