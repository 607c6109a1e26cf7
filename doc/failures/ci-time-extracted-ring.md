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
