# model bench: CPU time

The model bench (`python3 benches/characterise.py model`) measures every block at its corner with short transistor runs (benches/params.py), runs 27 cold starts of the logic and the block models in Icarus, works out the linear loop at every band and ratio that the logic keeps, and ends with the jitter budget at N = 30 (benches/noise.py). In the clean-clone CI run of commit 44cda31 it took 696, 616 and 798 CPU-s at tt, slow and fast, of which the block runs took 536, 442 and 633 s. CI as a whole has to come down by about a third, and 450 CPU-s a corner was set for this bench.

## Where the time goes

We ran the bench once at tt at commit d95f84a (`signoff sim signoff/empress.toml model --corner tt`, build/base_tt). Its parameter file and every figure are identical to the CI run's. Each deck of that run was then simulated again on its own, two at a time, with ngspice's `rusage` added, so that every part has its counts and a CPU figure from one sitting:

| part | runs | time points | Newton iterations | CPU-s |
|---|---|---|---|---|
| ring runs kept (16 bands at 3 levels) | 48 | 67795 | 297704 | 165 |
| ring runs repeated | 36 | not kept | not kept | about 80 |
| detector (pfd) | 1 | 15178 | 49288 | 36 |
| preset levels and driver (lpf_preset) | 1 | 50 operating points | 19113 | 32 |
| divider latency (mmd16, mmd23, mmd30) | 3 | 19460 | 67364 | 24 |
| filter AC (lpf_ac) | 1 | 1 operating point | 2750 | 10 |
| pump, V2I, bias, lpf_dc | 4 | 3976 | 41735 | 12 |
| kicked ring run of the jitter budget | 1 | 41133 | 125812 | 55 |
| period run before it | 1 | 7508 | 23433 | 11 |
| held ring and the three .noise decks | 4 | | 4938 | 5 |
| cold starts in Icarus | 27 | | | about 85 (3.0 to 3.2 s each) |
| linear loop's release runs in Python | 30 | | | 11 |

The bench's own total for that run was 564 CPU-s, so the machine was in a faster phase than in the CI run. The repeated ring runs are not in the rerun, because each one's deck is overwritten by the run that follows it. Their share is the bench's block CPU (358 s) less every other block deck in the table, which ran in another sitting, so it is rough.

Each band's runs are chained: every run's step is set for 50 steps a cycle of the last frequency found, a quarter up for the next band, and a run whose step comes out more than 10 % off is repeated at the step of the frequency it found. The next level runs 11 to 17 % faster than the last and the next band 10 to 20 % faster, so 36 of the 84 ring runs at tt are repeats (27 of 75 at slow, 39 of 87 at fast).

## Changes kept

- The preset levels and the preset driver now run in two decks. The combined deck solved the level's circuit (bias, filter, V2I and ring) at each of its 50 operating points, where 16 are needed, and the driver's circuit at all 50. The levels' deck keeps the V2I's start check, and the driver's deck starts with gmin stepping as before. At tt the two need 12217 Newton iterations against 19113, and took 6.4 and 7.0 CPU-s against 25.4 and 26.4 s for the old deck, run side by side twice. Every level and output resistance stays within 0.01 % at tt, slow and fast.
- The linear loop's release runs (30 of 20 us each) stepped the loop model through Python at 0.2 ns, 0.36 CPU-s a run. Its Euler steps are linear in the state, so the state is now carried from one reference edge to the next by the step's matrix raised to the 200 steps between them. The lags agree with the model's own stepping to 3e-14 of their size, and every hold end is unchanged. A unit test holds the two against each other.
- The jitter budget's ring period is read at a pause of the kicked run. A separate 50 ns run at 200 steps a cycle used to find the period on which the kicks are planned, and the kicked run then simulated the same 50 ns again. The kicked run now goes through ngspice's pipe: it pauses at 50 ns, the period is read from the same edges (35 to 50 ns), the kicks' spacing is set through a source that their expression reads, and the run goes on to the last kick. The kicks' centres are 10 ns or more from the pause, where their current is exactly zero. At tt the kicked run took 82.8 and 73.4 CPU-s against 96.3 and 82.9 s for the period and kicked runs, run side by side twice.

## Tried and not taken

### Ring runs started nearer their frequency

We tried two ways of setting each ring run's step closer to its frequency. The expected frequency is the level below times the ratio that the chain's last band showed between the same levels, and for the next band the last band's lowest point times the ratio of the last two bands. It was within 0.6 % for the next level and 3.6 % for the next band at all three corners.

- Every run starts from the expected frequency. The whole bench was run this way at each corner (`python3 benches/characterise.py model` on the signoff runs' headers and netlists, build/variants/run_r2_CORNER). It made 48, 50 and 50 ring runs at tt, slow and fast, against 84, 75 and 87.
- Every run starts from the last frequency as before, unless the expected frequency shows, beyond its own error, that the run would be repeated. Only the ring chains were run (build/exp/emu_CORNER), and the loop's oscillator gain was worked out from them. It made 61, 60 and 61 ring runs.

| change against the CI run | every run from the expected frequency, tt / slow / fast | old rule unless sure to be repeated, tt / slow / fast |
|---|---|---|
| largest ring_f change | 0.028 / 0.076 / 0.027 % | 0.005 / 0.008 / 0.009 % |
| outbuf_delay | +0.178 / −0.138 / +0.028 % | 0.000 / −0.089 / −0.022 % |
| largest Kvco/f change at a lock point | 0.19 / 0.95 / 0.06 % | 0.03 / 0.02 / 0.09 % |
| bw_min_mhz | +0.007 / +0.79 / −0.02 % | within 0.09 % at every lock point |
| jitter_ps | −0.003 / +0.048 / +0.007 ps | not run |

Neither was taken. The oscillator gain is the slope between ring points 15 % apart in frequency, so it moves about seven times as much as the points do. At slow the old rule had kept the highest level of bands 6 to 15 at 45 to 46 steps a cycle, where bands 13 to 15 read 0.06 to 0.08 % lower than at 50, and band 15's gain at N = 30 moved by 0.95 %.

outbuf_delay is the median over the 48 runs of the clock's delay behind the ring, each read by interpolation on a grid of about 50 steps a cycle, and a run's figure moves by about 1 ps when its step changes slightly. At slow, band 8 at 0.85 V went from 465.83 to 464.95 ps with its step changed by 0.12 %, and that run is one of the pair that set the median there. Run at 200 steps a cycle, the runs that set the median give 2.5 to 3.4 ps less than at 50 (slow, band 8 at 0.85 V: 462.47 ps; tt, bands 9 and 8 at 0.5 V: 349.45 and 349.74 ps against 352.07 and 352.32 ps), and their frequencies lie 0.003 to 0.053 % from those at 50. The ring runs' step therefore sets outbuf_delay to within about 0.8 %, the gain to within a few tenths of a percent and bw_min at slow to within about 1 %, and no change of step can be held to 0.05 % on them.

### Shorter ring runs

The ring runs last 50 ns and their frequency is read from 15 ns on. Cutting the CI run's waveforms at 45, 40 and 35 ns moves the ring frequencies by at most 0.008, 0.025 and 0.038 %, but outbuf_delay by +0.9, +2.1 and +3.2 % at tt, and mon_delay by up to 3.5 % at slow: the clock's delay behind the ring is still drifting over the run. Not taken.

## Result

The bench on the code of commit 6ac8708 (`signoff sim signoff/empress.toml model --corner CORNER`, run folders build/new2_tt, build/new_slow and build/new_fast), against the CI run of commit 44cda31:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 1.04144 | 1.04144 | 0.779261 | 0.779261 | 1.15315 | 1.15315 |
| bw_max_mhz | 1.1282 | 1.1282 | 0.930725 | 0.930725 | 1.26015 | 1.26015 |
| peaking_db | 1.45579 | 1.45579 | 1.52743 | 1.52743 | 1.63417 | 1.63417 |
| settle_bound_us | 7 | 7 | 8.04 | 8.04 | 5.72 | 5.72 |
| lock_time_us | 24.58 | 24.58 | 24.58 | 24.58 | 24.58 | 24.58 |
| ratios | 15 | 15 | 15 | 15 | 15 | 15 |
| runs_unlocked | 0 | 0 | 0 | 0 | 0 | 0 |
| jitter_ps | 9.41873 | 9.41749 | 9.98157 | 9.97304 | 8.51707 | 8.52569 |

Commit ceb6761 then gave the kicked run's end to ngspice with nine digits in place of seven, and the jitter budget alone at tt (`python3 benches/noise.py` on the parameter file of build/new2_tt) printed the same as before to every digit. The whole bench at tt on commit 9d57d5f (build/final_tt) printed the same figures and tables as build/new2_tt.

Of the 194 parameters, 18 changed, all of them from the preset decks, and the largest change is 0.010 % (preset_rout_11 at tt). The committed parameter files under tests/cases were not remade, because no figure moved.

The old and the new bench were run side by side at each corner, one simulation at a time each (`python3 benches/characterise.py model` with MODEL_JOBS set to 1, the signoff runs' headers and netlists, commits d95f84a and 6ac8708, build/sbs_code). The old code gave the CI run's parameters and figures at every corner. CPU-s, with the block runs in brackets:

| corner | before | after |
|---|---|---|
| tt | 705.3 (479.4) | 652.2 (451.5) |
| slow | 690.0 (416.1) | 565.4 (373.7) |
| fast | 774.6 (596.0) | 706.5 (538.8) |

The two runs of a pair start together but do not stay in step, so each part meets a different load, and the saving at slow is larger than the parts' own savings add up to. Counts at tt are from the decks' `rusage` and the data files:

| part at tt | before | after |
|---|---|---|
| ring runs | 84 | 84 |
| preset decks, Newton iterations | 19113 | 12217 |
| jitter budget's ring transients, time points | 48641 | 41134 |
| linear loop's release runs, CPU-s | 11 | 0.03 |

The runs through signoff above gave 594, 427 and 677 CPU-s at tt, slow and fast (block runs 424, 271 and 496 s), each beside other simulations on the machine, so they are not comparable with one another or with the CI run.

The bench stays above 450 CPU-s a corner. What is left is mostly runs whose every figure depends on their exact steps: the ring runs through outbuf_delay, the detector and divider runs at a fixed 20 ps step, the kicked run at 200 steps a cycle, and the 27 cold starts in Icarus, whose length is set by the lock and the 10 us of checks that follow it.
