# CI time on the extracted ring

With the ring's layout key in every configuration, `.ci/run` on a clean clone of commit 8c70719 (empty HOME, this machine's eight cores) ended green, SIGNOFF OPEN for both configurations, but took 16,664 CPU-seconds (278 CPU-minutes) and 59.5 minutes of wall time. The previous run on the schematic with wire loads (commit c23dc7e) took 149 CPU-minutes and 31 minutes. The project's budget is 200 CPU-minutes, which a two-core machine must finish within its 120 minutes, so this run is over it.

| bench (CPU-seconds) | schematic, c23dc7e | extracted ring, 8c70719 |
|---|---|---|
| loop, tt / slow / fast | 999 / 953 / 1141 | 1802 / 1607 / 1894 |
| of which the 32 transistor cycles | not recorded | 1050 / 990 / 1156 |
| model, tt / slow / fast | 595 / 482 / 735 | 1024 / 837 / 1307 |
| pump, one run | 91 to 115 | 155 to 166 |

## Cause

signoff's extraction is flat: every finger of a multi-finger device and every MIM unit is its own instance, 322 devices (110 NMOS, 32 PMOS, 128 MIM units, 32 resistors and the rest) against 131 instances in the schematic, and 418 wiring capacitors on top. Every transient run of the ring, in the loop's transistor cycles, the ring runs of the model bench's parameter script and the pump bench's gain runs, costs about twice its schematic run.

## Next

Not done yet. Parallel fingers and parallel MIM units with the same nets and sizes can be merged into one instance with m, which is exact, and signoff can take such a netlist through the cell's extracted key if it still matches the schematic and keeps Magic's capacitance. The multiplier fault could also be caught by a cheaper row than the model bench at tt. Neither was run.

## First attempt: the merged extraction (branch merge, not landed)

On branch merge (commit 22ef055), `make layout` runs `signoff extract` on the drawn ring, `layout/merge.py` merges its parallel identical instances into one with m each (322 instances into 136, exact), and every configuration simulates that netlist through its extracted key. The bands bench at tt gave the same figures to every digit in 193 CPU-seconds against 338. `.ci/run` on a clean clone of that commit took 13,399 CPU-seconds (223 CPU-minutes) and 43.8 minutes of wall time: the loop bench 1404 / 1236 / 1474 CPU-seconds and the model bench 721 / 596 / 924, every row as before. The run was red, because the layout fault's build (`make layout`) now ran the extraction, which refuses a layout that LVS does not match, and signoff counts a failed build as no catch. The next commit on the branch builds the GDS alone for that fault; it has not been run. 223 CPU-minutes is still over the budget: the pump bench's closed runs (about 140 CPU-seconds each, 21 of them, with no ring inside) and the multiplier fault's model run are the next items.

## Second attempt: the merge written again, the fault's build on the GDS alone

The first attempt's commits were lost, so the merge was written again on branch merge (commit a8358f9).

- `make layout` draws build/layout/ring.gds, runs `signoff extract signoff/ring.toml ring -D ring_netlist=` into build/layout/flat, and `layout/merge.py` writes build/layout/ring_merged.spice from it. The blank ring_netlist takes the ring's extracted key away for that one command, so signoff extracts the GDS rather than reading the merged file. signoff/empress.toml, signoff/ring.toml and the six bench configurations with the ring's layout key all name the merged file as its extracted key.
- The merge joins devices with the same model, the same nets in the same order and the same parameters into one instance, with m and mult set to their count. mult carries the kit's mismatch term over to the whole device, as for the fingers drawn apart, instead of one finger's spread. A MOS of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt or pfet_01v8_hvt may also join with drain and source exchanged, together with ad and as, pd and ps, nrd and nrs. In every bin of the kit's combined cards for these models cgdo equals cgso, cgdl equals cgsl, rdsmod is 0, and no drain-side junction or GISL value is given apart from the other side's, so the exchange is exact. Wiring capacitors between the same two nets are added (Magic's output has none twice). Ports and net names are kept as signoff writes them.
- The 322 devices become 136 instances, against 131 in the schematic. The five more are the end fingers of the four tails and of the tail diode, which carry twice the drain or source area of the inner fingers.
- The layout fault's build in signoff/ring.toml is `make layout-gds`, which draws the GDS alone. On a scratch copy of the tree with the fault's patch applied, `make layout` stopped in `signoff extract` with the layout's unmatched nets, and `make layout-gds` ended with status 0.

`signoff sim CONFIG bands --corner tt` on commit a8358f9, both runs at once on the shared machine. The flat run used a copy of signoff/empress.toml without the ring's extracted key (build/empress_flat.toml), so that signoff simulated its own extraction as before.

| netlist | instances | CPU-seconds | fmin_mhz | fmax_mhz | overlap_pct | kvco_b15 |
|---|---|---|---|---|---|---|
| flat, signoff's extraction | 322 | 304.5 | 245.364 | 977.634 | 15.6786 | 0.354672 |
| merged | 136 | 148.7 | 245.362 | 977.657 | 15.6786 | 0.354078 |

The other 39 figures of the bench agree within 0.006 %. kvco_b15 is a slope between two close frequencies, so it enlarges their small difference to 0.17 %. The transient figures are not identical to the last digit because the time steps differ between the two netlists. A scratch copy of the bands deck's circuit at vctrl 1.2 V with every band line high gave the same node voltages and supply current by .op to 12 digits on both netlists, and its oscillation frequency in a 40 ns transient agreed within 1 ppm at the deck's tolerances and within 5 ppm at reltol = 1e-6. The same .op at vctrl 0.85 V in band 0, without a prior solution, found a different point on each netlist (25.4 mA from the supply on the merged one, 4.4 mA on the flat one): the circuit has more than one DC solution there, and the one that Newton's method reaches depends on the order of the matrix. The bands bench gave the same figures from both.

`signoff run signoff/ring.toml -j 2` on commit a8358f9 ended SIGNOFF OPEN, with only the tool row ring_band_high open as before, in 51 CPU-seconds. DRC passed, LVS matched 131 devices and 15 ports, the extraction check took the merged netlist with 1087 fF of wiring, ring_band_high gave 977.7 / 769.2 / 1289.0 MHz at tt / slow / fast, and the layout fault was caught by LVS. `benches/extracted.py build/signoff/ring signoff/ring.toml ring ring tt slow fast` found the merged netlist simulated at every corner and the row met.

`.ci/run` was not run on this commit, so the CI time on the merged netlist is not known yet. The first attempt's run (223 CPU-minutes) is still over the budget, and the pump bench's closed runs and the multiplier fault's model run remain the next items. The mismatch samples of the pump bench now draw one sample for each merged instance instead of one for each finger, with the same spread over the whole device, so their figures are expected to move a little; they were not run here.

## Third attempt: the faster filter, KLU and a lighter loop bench

With the merged extraction landed, the loop bench's finer timing (the note on the offset grid) cost far more: 2633, 2295 and 2984 CPU-seconds at tt, slow and fast with chgtol 0.1 fC in the settling run and points 5 ps apart in the fit and cycles runs. The changes since, each with its own note:

- The settling run lists points 10 ps apart in place of chgtol 0.1 fC, and the fit and cycles runs' points are 10 ps apart instead of 5 (the note on the offset grid).
- The halved filter (the note on the filter's zero) settles sooner, so the settling runs and the pump bench's closed runs are shorter.
- Every run of the loop, pump and parameter scripts uses ngspice's KLU solver (a noise analysis apart, which ngspice 45 does not run with it).

`.ci/run` on a clean clone of commit edbf450 (empty HOME, this machine's eight cores) ended SIGNOFF OPEN for both configurations, every failing row in `signoff/pending`, both faults caught, in 45.0 minutes of wall time and 13,173 CPU-seconds (219.5 CPU-minutes), still over the budget:

| bench (CPU-seconds) | edbf450 |
|---|---|
| loop, tt / slow / fast | 1804 / 1671 / 1881 (probes 36 / 41 / 59, fit runs 145 / 132 / 180, settling 605 / 535 / 562, cycles 1017 / 963 / 1079) |
| model, tt / slow / fast | 643 / 528 / 752 (block runs 452 / 347 / 556) |
| pump, 23 runs | 86 to 129 a run, about 2330 in all |
| gain, bands, pfd, release (wall time of each run folder, one thread each) | 1306, 729, 447, 486 |

The loop bench at tt and fast was over its 30 CPU-minutes. In the cycles run 774 of 1044 s went to evaluating the devices, and the KLU solver had cut factoring and solving from about 200 to 118 s, so the rest is the circuit's own size.

Tried and not kept: the pump bench's closed run with points 10 ps apart from 300 ps before to 400 ps after each reference edge in place of chgtol 0.1 fC (trtol at 7, as the bench keeps it). At tt its nominal run gave a static phase error of 0.91 ps against 7.49 ps, and the first mismatch samples -26.8 and -76.1 ps against -38.5 and -79.5 ps; they settled later (2.0 and 3.16 µs runs against 1.6 and 1.36 µs) and took longer. The pump's charge each cycle needs the charge tolerance there, so the bench was left as it was.

Kept after that run:

- The bands, pfd and release decks use KLU too. On the circuits of edbf450 they gave the same rows at tt, slow and fast to the printed digits, but band_high at tt (977.635 against 977.657 MHz, from rounding of the time step). The gain deck keeps Sparse 1.3: with KLU its first operating point's source stepping failed at tt and slow, and ngspice's fallback, a transient operating point, had not ended after ten minutes.
- The monitor runs after the cycles run on its recorded edges instead of inside it through d_cosim (the note on the monitor's time step), 9 % of the cycles run.
- The settling run is read every 0.25 µs instead of every 1 µs, so it stops sooner after its rule holds; the rule is the same.
- The gain deck measures each band's frequency over 15 periods instead of 30, and the bands deck over 10 instead of 20. On the same circuits the bands deck moved the band rows by at most 0.02 % (band_overlap by at most 0.04 % of itself), and the gain deck moved Kvco/f by at most 0.19 % (band 8 at fast; ratio_max at fast 1.1501 against 1.1523, at tt 1.0152 against 1.0161, ratio_min at slow 0.7706 against 0.7702). Run alone, the gain deck took 246 to 277 s of wall time a corner against 424 to 451 s in the CI run.

The CPU of the run on these is the README's CI run.

## Result

`.ci/run` on a clean clone of commit 44cda31 (empty HOME, eight cores) ended SIGNOFF OPEN for both configurations, every failing row in `signoff/pending`, all three faults caught, in 30.8 minutes of wall time and 9,727 CPU-seconds (162 CPU-minutes). The loop bench took 1058, 980 and 1095 CPU-seconds at tt, slow and fast (cycles 567, 513 and 607). The same cycles run at tt took 566 s with 286,290 Newton iterations against 1044 s with 287,067 in the run of edbf450, so most of the drop is this machine's own speed, which moved by about 1.8 times between the two runs; the README's section on CI time gives the estimate for a machine as slow as the earlier run's, about 200 CPU-minutes. A run on commit b841635 (documents only after 44cda31) took 27.4 minutes and 8,390 CPU-seconds. A run on commit 32d38f0 (two rows added, no circuit or bench change) took 46.5 minutes and 12,957 CPU-seconds (216 CPU-minutes), with the loop bench at 1924, 1803 and 2016 CPU-seconds (cycles 1117, 1066 and 1224). Its cycles run at tt took 1117 s for the Newton iterations that took 566 s before. The budget is met only in the machine's fast phase, so ci-cpu-budget stays in `signoff/pending`. The next levers are the loop's cycles and fit runs (most of their time is the devices' evaluation) and the pump bench's 23 closed runs.

## Fourth attempt: the benches' own work

The deck benches, the model bench, the pump bench and the loop bench were each cut where their figures stayed within tight tolerances (doc/failures/ci-time-decks.md, ci-time-model.md, ci-time-pump.md and ci-time-loop.md). `.ci/run` on a clean clone of commit 864843a ended SIGNOFF OPEN for both configurations, both faults caught, in 46.3 minutes and 11,943 CPU-seconds (199 CPU-minutes), with other simulations sharing the machine. The pump bench could not be cut without moving its figures, so the budget stays in `signoff/pending`.
