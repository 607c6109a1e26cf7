# loop: the loop bench's CPU time

The loop bench (`benches/characterise.py loop`) must fit 30 CPU-minutes a corner also on a machine half as fast as this one, which needs about 800 CPU-seconds a corner in this machine's fast phase. In the CI run of commit 44cda31 it took 1058, 980 and 1095 CPU-seconds at tt, slow and fast.

## Where the time went

Counts of the CI run of commit 44cda31 at tt. The settling run is piped and printed no counts, so its deck was run again in batch to the same end (7.26 µs) for them.

| part | runs | time points | Newton iterations | CPU-s |
|---|---|---|---|---|
| probes | six ring runs of 60 ns, the preset's operating points, the pump's AC run | 18,065 | 67,650 (ring runs) | 40 |
| fit runs | two of the whole core, 120 ns each | 11,014 | 47,533 | 133 |
| check runs | two of 800 ns | 5,527 | 21,944 | 30 |
| settling run | one of 7.26 µs, 0.76 µs of it before the release | 68,988 | 235,588 | 288 |
| transistor cycles | one of 1.48 µs | 69,905 | 286,290 | 567 |

The CPU for each Newton iteration depends on the machine's load: the fit runs took 3.8 ms an iteration and the cycles run 2.0 ms in the same CI run, on the same circuit. The counts were read first:

- The cycles run spends 101 ns before its first judged edge (the ring's start, the divider's release at 20 ns and the second feedback edge) and 100 ns after its last one. Of those 100 ns only the first 15 are read, by the last kick; the rest carried the monitor's count through its two-cycle lag. 74 % of its accepted time points sit at the longest step of 26.7 ps, 50 steps of a 750 MHz cycle, and it needs 4.1 Newton iterations a point.
- Every listed point of the reference is a breakpoint, after which ngspice cuts the next step to a tenth of the spacing to the next one, so a point 10 ps from the next costs about 4.4 time points. Of the settling run's 61,000 accepted time points, 13,800 are listed points and 31,100 more lie within 10 ps after one. Scratch copies of the settling deck over 2.76 µs at tt took 89.0k Newton iterations with the points and 58.5k without them; the cycles deck over 0.3 µs took 58.6k and 52.5k.
- The two check runs put the compared edge at 758.019 and 758.019 ns at tt, 762.282 and 762.281 ns at slow and 767.366 and 767.365 ns at fast, with boost's fall 38, 2 and 7 ns apart.
- The settling run held boost high at its operating point for the first 112 ns at tt, because its compared time followed the transistor divider's release, and the oscillator model has no release.
- The settling run was read every 0.25 µs and wrote its whole history at each read. It stopped 0.04 to 0.08 µs after its rule could first hold.

## Changes kept

- The cycles run ends 16 ns after its last judged edge, once the last kick's window is in, instead of 100 ns. The monitor's count is fixed by its sample on the window's last edge, so the replay lists the two reference edges after it from the reference's period, with mon held (`clock_carried` in `benches/measure.py`). The saved cycles runs of the CI run, cut 16 ns after the last judged edge, gave a count of 120 at tt, slow and fast, with done within 1 ps of the whole runs'.
- One check run, ending 1.25 reference cycles after the compared time, in place of two of two cycles.
- The settling run's compared edge is the first one 10 ns after boost's cycles begin, and its reference lists the comb's points from the release on, since no earlier edge is judged.
- The settling run keeps its breakpoints through its pauses and is read when its rule could first hold (next section).

## The settling run's pauses

ngspice spaces breakpoints at least 1e-10 of the longest step apart (1e-19 s here) when a run starts, but 5e-5 of it (0.05 ps) once a paused run is resumed (its dctran.c, read in the source), and it throws away a breakpoint that an accepted time point came within that distance of. In the settling runs of the CI run the edges whose latency strayed most had each lost a listed point: at fast edge 82 lost its point 180 ps after the source's edge and came 0.127 ps late, which is most of that corner's settle_resolution_ps of 0.184, and at slow edge 69 lost its point at 240 ps. The run is now started with `run` on its own `.tran` line, with `.options minbreak` at the starting value, in place of a `tran` command typed after the deck was loaded. Scratch copies of the settling deck at tt, read every 0.25 µs up to 2.8 µs, lost 7 listed points the old way and none the new way, for 96,955 and 97,002 Newton iterations.

An edge on which a pause fell came 0.035 to 0.04 ps early (edges 25, 100, 125 and 150 at tt), so the pauses now lie halfway between reference edges. The run is read once the edge at which the settling rule could first hold is in, from the offsets read so far (`settle_earliest` in `benches/measure.py`), which took three or four reads a corner.

## Tried and not kept

| change | Newton iterations | what it did to the edges | kept |
|---|---|---|---|
| time step held near 9 ps by the truncation error of a capacitor on a windowed sine, in place of the comb (cycles deck, 0.3 µs) | -7.4 % | resolution 0.019 + 0.181 ps against 0.009 + 0.084 ps | no |
| the same in the settling deck | -19 % | trtol is 1 there, and the step grew unchecked after the source's breakpoint: latency spread 5.0 ps against 0.057 ps | no |
| comb 15 and 20 ps apart in the cycles deck | -3.9 and -5.5 % | resolution 0.110 and 0.382 ps against 0.093 ps | no |
| comb 20 and 40 ps apart in the settling deck (2.76 µs) | -20 and -29 % | latency spread 0.175 and 0.879 ps against 0.057 ps, ten-cycle mean 0.24 and 0.99 ps off | no |
| comb over 0 to 300 ps, or 100 to 400 ps, in the settling deck | -8 % | offsets up to 2.3 ps off, or latency spread 0.93 ps | no |
| longest step 2 ns in the settling deck | -3.7 % | the feedback's crossing after the model's event spread by 1.17 ps, offsets up to 5 ps off | no |
| reltol 2e-3, vntol 1e-5 or abstol 1e-10 in the cycles deck | -4.2, -1.1, -1.7 % | | no |
| XSPICE square sources 10 ps apart as temporary breakpoints, which cut no step | | ngspice's dynamic gmin stepping, which the decks need, crashed or stopped on them; with spice3 gmin stepping the settling deck's operating point failed and a source corner met a square's corner (time step too small) | no |

Two changes to the fit runs were checked on their waveforms and not run in the bench, because the transistor cycles rely on the model's frequency, which the fit runs give. A fit window 18 ns earlier, which would end the fit runs at the compared edge, moved the fit frequencies by up to 63 ppm at slow (the CI run's fit runs). Starting the V2I by node sets instead of .ic moved the frequency of fit1 at tt by 82 ppm. The probes' 60 ns runs (4 % of the bench) were left as they are.

## Result

Newton iterations of each part before (the CI run of commit 44cda31, the settling run from a batch rerun of its deck) and after (`signoff sim signoff/empress.toml loop --corner X` on commit 06a051b):

| part | tt | slow | fast |
|---|---|---|---|
| probes | 67,650, unchanged | 74,788, unchanged | 74,341, unchanged |
| fit runs | 47,533, unchanged | 45,316, unchanged | 52,836, unchanged |
| check runs | 21,944 to 9,619 | 21,740 to 9,656 | 26,796 to 12,041 |
| settling run | 235,588 to 224,859 | 213,801 to 203,160 | 203,158 to 194,213 |
| transistor cycles | 286,290 to 270,374 | 264,859 to 250,577 | 316,542 to 298,568 |
| whole bench | 659,005 to 620,035 (-5.9 %) | 620,504 to 583,497 (-6.0 %) | 673,673 to 631,999 (-6.2 %) |

The three runs after shared the machine with other work and took 2015, 1498 and 1726 CPU-seconds, 1.5 to 2.3 times the CPU a Newton iteration of the CI run, so their CPU says nothing about the change. Side by side on this machine, the cycles deck of the CI run at tt took 1054 s and the same deck ending 16 ns after its last judged edge 978 s (-7 %); the settling deck of the CI run at tt, in batch to its end, took 508 s and the new one 440 s (-13 %, for 235,588 and 224,870 Newton iterations). At the CI run's CPU for each iteration of each part the bench comes to about 997, 922 and 1028 CPU-seconds at tt, slow and fast, against 1058, 980 and 1095.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock_wander_ps | 0.097 | 0.159 | 0.435 | 0.225 | 0.038 | 0.024 |
| phase_error_ps | -6.10 | -6.19 | -19.22 | -19.45 | 0.086 | 0.083 |
| settle_us | 4.40 | 4.36 | 3.84 | 3.84 | 3.16 | 3.16 |
| step_error_pct | 9.03 | 9.01 | 8.68 | 8.71 | 8.88 | 8.84 |
| boost_step_mv | -0.00239 | -0.00238 | -0.01142 | -0.01142 | -0.00296 | -0.00296 |
| count_min, count_max | 30, 30 | 30, 30 | 30, 30 | 30, 30 | 30, 30 | 30, 30 |
| correction_sign | +1 | +1 | +1 | +1 | +1 | +1 |
| monitor_count | 120 | 120 | 120 | 120 | 120 | 120 |
| cycles_walk_ps | 15.09 | 14.93 | 24.45 | 23.64 | 7.83 | 8.82 |
| power_mw | 11.4519 | 11.4519 | 9.90567 | 9.90569 | 13.6226 | 13.6226 |
| settle_resolution_ps | 0.083 | 0.068 | 0.043 | 0.034 | 0.184 | 0.052 |
| cycles_resolution_ps | 0.141 | 0.148 | 1.084 | 1.095 | 0.129 | 0.101 |
| first_error_ps | 995.1 | 997.6 | 1010.7 | 1010.9 | 1019.4 | 1020.1 |
| CPU-s (probes, fit, settle with checks, cycles) | 40, 133, 318, 567 | 52, 169, 566, 1227 | 42, 128, 298, 513 | 49, 188, 390, 871 | 55, 134, 299, 607 | 68, 193, 350, 1115 |

Every row of the bench was met at the three corners, and settle_resolution_ps at fast now meets its 0.1 ps. cycles_resolution_ps came out 0.007 ps higher at tt and 0.011 ps higher at slow. The cycles deck is unchanged but for its end: the CI run's deck at tt, ended 16 ns after its last judged edge, gave the same 33 edges to the last digit and the same 0.140775 ps. The figure moves with the state that the settling run hands the cycles run. Most of it is the first judged edge's feedback delay, 81 ns after the divider's release, which still lay 0.071 and 0.076 ps (tt, before and after) and 0.953 and 0.971 ps (slow) above the later edges'.

## What is left

The bench is still over 800 CPU-seconds a corner. The transistor cycles are more than half of it, and their time points are set by the longest step that 50 steps a cycle allow and by the comb, at 4.1 Newton iterations a point, most of it the devices' evaluation. A third of the settling run's iterations are the comb's, which the breakpoint cut makes cost 4.4 time points a listed point, and no cheaper way of holding the step short there kept the edges. What is left to cut would change what the runs are: fewer whole-core runs (one fit run and the slope from elsewhere), a cycles run closed earlier after a ring and divider already settled, or the probes' length.
