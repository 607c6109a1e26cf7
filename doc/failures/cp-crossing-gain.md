# cp: loop gain at the crossings

The gain bench (bands 0, 8 and 15 at the table's codes, schematic with wire loads) was run at the four crossings by `make crossings` on the circuits of commit 07f169f, with the V2I's tail path at ten units. The run at fast_hot stopped on a fault of the deck (note 'cp gain bench: start at fast_hot'), and its line is from the mended deck on the same circuits. The rows gain_ratio_min (at least 0.70), gain_ratio_max (at most 1.27) and icp_floor (at least 120 µA) give:

| corner | R (Ω) | Icp at icp 7 (µA) | ratio, lowest (band) | ratio, highest (band) | lowest Icp at 0.5 V (µA) | rows missed |
|---|---|---|---|---|---|---|
| slow_cold | 4622 | 124.5 | 1.025 (8) | 1.278 (0) | 75.9 | gain_ratio_max, icp_floor |
| fast_hot | 3414 | 189.4 | 0.702 (15) | 0.774 (8) | 127.6 | none |
| slow_lowrc | 3378 | 157.1 | 0.562 (15) | 0.716 (0) | 105.2 | gain_ratio_min, icp_floor |
| fast_highrc | 4701 | 159.1 | 1.308 (15) | 1.430 (8) | 99.4 | gain_ratio_max, icp_floor |

The earlier `make crossings-blocks` run, on the circuits before the tail path was scaled, missed the same rows. Against it the ratios moved by 0.5 % at most (slow_cold 1.282 to 1.278 and 1.030 to 1.025), so the reasoning below, made on its figures, holds.

icp_floor is missed at tt, slow and fast too and stands in the pending list. The failure note 'Icp table: gain window and current floor' has the reason.

## Temperature crossings

In the earlier run slow_cold and fast_hot gave the same figures as the runs behind the Icp table ('Loop gain and the Icp table'). Band 0 at slow_cold is now 0.6 % over the window (0.9 % before), and band 15 at fast_hot is inside by 0.3 % (0.4 % before). At one temperature the ratio holds process well, but from -40 to 125 °C the ring's α falls in the low bands and the V2I's transconductance falls with the native tuning device's mobility, so a band's gain spreads by × 1.69 to × 1.74 over tt, slow, fast and these two corners in bands 0, 1, 2 and 15, against × 1.81 for the window. A code step is × 1.07 to × 1.09 there, and band 0 would need a code between 3 and 4 to fit both ends. No ratio uses band 0 at slow_cold, which reaches 260.4 MHz at vctrl = 1.2 V there (the bands bench in the same run), but the row judges it.

## Resistor crossings

The resistor crossings miss by far more. Band by band, the gain at slow_lowrc is × 0.68 to × 0.85 of the gain at slow (ss, 125 °C, high resistors and capacitors), while R moves by × 0.748 (4515 to 3378 Ω). Icp rises by × 1.23 with the bias current, but Kvco/f falls by × 0.74 to × 0.92 instead of rising as R_v2i falls. At fast_highrc the gain is × 1.24 to × 1.27 of fast, and R moves by × 1.36 (3454 to 4701 Ω). The gain follows R because nothing else follows the resistor corner:

- R is the explicit xhigh_po resistor plus R_mult = 1/((M+1)·gm1), and gm1 is biased from the beta multiplier, whose resistor is xhigh_po too, so both parts move with the corner;
- Kvco/f = α·gm_v2i/itail and Icp follows itail, so the gain goes as α·gm_v2i·R. The ratio would hold if gm_v2i were 1/R_v2i, but the native tuning device's 1/gm is about 1.4 times R_v2i, so gm_v2i follows the device and not the resistor.

A fix needs the V2I's transconductance set by R_v2i, which means a tuning device with 1/gm well under R_v2i (several times wider, at lower current density) and a check of the V2I's window and headroom at every corner. That is a redesign of the V2I and of the Icp table, not a small change, so the three crossings stay open with their figures.
