# Ring layout: wire on the stage outputs

The schematic carried 6 fF of route on each stage output (6 um at 0.5 fF/um and three gates). The floorplan of one stage with its bank (`make floorplan`, one stage of `layout/ring.tcl` extracted by Magic, capacitance only) put far more than that on p and n, because each output reaches a bank of 15 MIM units and the fixed MIM as well as its loads, its pair and the next stage.

Band 15 at slow has room for about 39 fF a node before the ring_band_high row (750 MHz) is missed, so every cut was judged by the output's wire to everything but its own plates (its load at band 15, where every switch is open) and by the wire on the plates, which appears in series with the units there.

## Attempts

| cut | p to all but its plates | p to its own plates | p to n | plates to ground, bits 0 to 3 |
|---|---|---|---|---|
| 1. bank in four rows, each row's top plates on its own metal-4 bar to a strap beside the bank, cross-coupled loads beside the diode loads, no link | 21.3 fF | 28.1 fF | 2.7 fF | 1.8, 2.5, 3.3, 7.0 fF |
| 1 with links of 70 um to the next stage, p and n 0.9 um apart | 30.3 fF | 28.1 fF | 8.1 fF | as above |
| 1 with the same links 3 um apart | 25.0 fF | 28.1 fF | 4.3 fF | as above |
| 2. the 4 and 8 units in one array whose top plates run in columns to one bar at the core's edge, the outer row under the same columns, the cross-coupled loads in the centre column beside each other (kept) | 24.7 fF | 21.9 fF | 2.9 fF | 2.0, 2.9, 3.5, 7.1 fF |

Magic extracts 1.05 fF from each unit's top plate to its own bottom plate beside the device, so 15.8 fF of the plate figure comes with the units in any arrangement. It lies in parallel with the units and barely loads the output at band 15.

In the drawn ring the links between the rows run in their own metal-4 tracks, 1.8 to 2.0 um apart for a stage's long p and n links.

## Bands with the floorplan's loads

Before the whole ring was drawn, the floorplan's loads were put into a scratch copy of the ring's netlist: on every stage p with 12.72 fF to vss, 5.34 fF to vdd, 2.92 fF to n, 2.85 fF to the tail and 1.13, 2.69, 5.47 and 12.64 fF to its plates (n alike, 11.80 fF to vss), the plates with 2.00, 2.85, 3.49 and 7.13 fF to vss, the tail with 17.62 fF to vss and 12.19 fF to itail, and 1.42 fF of the next stage's gate wire on each output, in place of every cw_* on the ring nodes and tails. The select and itail lines kept their estimates. The bands bench then gave through `signoff sim benches/ring.toml bands`:

| corner | fmin_mhz (at most 400) | fmax_mhz (at least 750) | overlap_pct (at least 5) |
|---|---|---|---|
| tt | 244.9 | 1000.3 | 15.72 |
| slow | 187.1 | 789.1 | 9.93 |
| fast | 349.8 | 1316.0 | 17.54 |

Against the schematic with the old loads (265.6 / 201.1 / 384.4, 1268.0 / 987.2 / 1686.0 and 12.94 / 7.60 / 14.38), band 15 falls by 20 to 22 % and band 0 by 7 to 9 %, so the span is narrower but still covers. Every band row holds, and band_high keeps 5.2 % at slow. The bank was not widened. Two rougher scratch runs before the floorplan bound the room: 10 fF more a node and 1.5 fF on every plate gave 887.0 MHz at slow, and 25 fF and 3 fF gave 780.0 MHz.

## Result

The drawn ring (`make layout`, `signoff run signoff/ring.toml`, extracted ring with the schematic bias and V2I) gives ring_band_high, band 15 at vctrl 1.2 V, of 977.7, 769.2 and 1289.0 MHz at tt, slow and fast against at least 750 MHz, a margin of 2.6 % at slow. The same bench on the schematic, which no longer carries wire loads, gave 1061.7 MHz at slow (`signoff sim signoff/ring.toml ring --corner slow --schematic`), so the drawn wire costs 28 % of the top band there.

In the drawn ring each output carries 25.2 to 31.0 fF besides its own plates, the outputs with a long link to the other side of the ring being the larger, and 2.9 to 4.4 fF of that is to its own stage's other output. Each bit-3 plate carries 6.9 fF to ground.

## Rules met on the way

- A MIM unit must stay 1.34 um from any other net's metal 3 (capm.11), so the hop of the 2-unit plate between the outer row and the array sits in a 2.6 um gap, 1.34 um from both rows.
- Metal 3 wider than 3 um needs 0.4 um to other metal 3 (met3.3d), which the merged plates are.
- Every N diffusion must be within 15 um of a P tap (LU.2). The band switches have no guard ring, so a tap sits between the switches of bits 2 and 3.
