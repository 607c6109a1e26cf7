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
