# ring: band 0 at fast_hot

The bands bench at fast_hot (ff, 1.71 V, 125 °C, low resistors and capacitors, `make crossings` on the circuits of commit 07f169f, schematic with wire loads) gives band 0 at vctrl = 0.5 V at 411.9 MHz, and band_low asks for 400 MHz or less. band_high (1524.8 MHz) and band_overlap (6.27 %) are met there, and every band row is met at the other three crossings. At fast (ff, 1.89 V, -40 °C) band 0 runs at 384.4 MHz (`make bench-ring-bands`). The earlier `make crossings-blocks` run, before the V2I's tail path was scaled to ten units, gave 411.3 MHz, 1525.7 MHz and 6.25 %.

With Kvco/f of band 0 at 0.265 /V, 400 MHz needs vctrl near 0.40 V at fast_hot (the loop model in the same run puts N = 16's lock point at 0.405 V), below the pump's compliance (0.45 V), so N = 16 cannot lock there.

Band 0 is fastest at fast_hot because everything that sets its frequency is at its fast end at once: ff devices, the low MIM corner on every node, and the largest I_fix, which follows the bias current (16.4 µA at fast_hot against 6.9 µA at fast_highrc). The locked fast corner is cold, where the bias current is lowest.

## Attempts

Band 0 must fall by at least 2.9 %, while the least overlap at the crossings is 6.27 % (fast_hot) and 6.00 % (slow_lowrc), both between bands 14 and 15. Each attempt below is the bands bench through `signoff sim` on a scratch copy of the ring's netlist, made on the circuits before the tail path was scaled, where band 0 at fast_hot was 411.3 MHz. The scaled tail path moves the bands by 0.5 % at most, so the attempts still rank the same, but the candidate must be run again on the current circuits before it is taken.

| change | band 0 at fast_hot (MHz) | least overlap at fast_hot | least overlap at slow_lowrc | result |
|---|---|---|---|---|
| none (as committed) | 411.3 | 6.25 % (14 to 15) | 5.95 % (14 to 15) | band_low missed |
| bit 3 of 9 units in place of 8 (switch W 5.4) | 391.5 | 5.48 % (7 to 8) | 4.59 % (7 to 8) | band_overlap missed at slow_lowrc |
| every bank unit 3.13 µm square in place of 3.01 µm (8 % more area) | 388.7 | 5.55 % (14 to 15) | 5.20 % (14 to 15) | every band row met at both |
| every bank unit 3.07 µm square (4 % more area) | 399.8 | 5.90 % (14 to 15) | not run | band_low met by 0.04 %, no margin |

A ninth unit on bit 3 lowers bands 0 to 7 alone, so the step from band 7 to band 8 grows by the same amount and takes the overlap there down by about 7 points. A larger unit spreads the whole bank, which lowers band 0 the most and the top bands the least, and takes about 0.7 points off the overlap between bands 14 and 15.

The 3.13 µm unit at the locked corners (the same scratch runs):

| corner | fmin_mhz, committed / 3.13 µm | fmax_mhz, committed / 3.13 µm | overlap_pct, committed / 3.13 µm |
|---|---|---|---|
| tt | 265.4 / 249.3 | 1270.1 / 1270.2 | 12.81 / 11.91 |
| slow | 201.1 / 189.0 | 990.2 / 989.8 | 7.59 / 6.76 |
| fast | 383.8 / 361.0 | 1688.0 / 1688.2 | 14.26 / 13.41 |

The committed figures are those of `make bench-ring-bands` in the README. Every band row holds at the locked corners with the larger unit.

We did not keep it. Band 0 moves by 5.5 to 6 % and every band but 15 moves, so the loop's band at N = 30, the Icp table's gains, the model's parameter files and the lock runs at tt, slow and fast would all have to be made again. The overlap at slow_lowrc would be 5.20 %, 0.2 points over the row, on estimated wire loads. The item stays open, with the 3.13 µm unit as the candidate fix.

## On the drawn ring

The drawn ring's wire (25 to 31 fF on each output) lowers band 0 more than band 15 in proportion, and the bands bench on its extraction gives band 0 at fast_hot at 375.3 MHz, with every band row met at the four crossings (least overlap 8.24 % at slow_lowrc, `signoff sim benches/ring.toml bands --corner X` on commit e8a86b2). The bank was left at 3.01 µm.
