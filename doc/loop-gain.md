# Loop gain and the Icp table

The pump takes its reference from the V2I, so that the loop gain is held by ratio. PR, an lvt PMOS (W 7.6, L 1) on the gate of the V2I's output device PO (W 88, L 1), sources iref = itail / 11.65 into the pump's reference diode. The pump gives Icp = iref × (8 + icp), that is k · itail · (8 + icp) / 15 with 150 µA at icp 7 at tt and vctrl = 0.85 V. Kvco/f is α / (itail · R_v2i), where α = d ln f / d ln itail of the ring in that band, so

    Icp · R · Kvco/f = k · α · (8 + icp) / 15 · R / R_v2i

a ratio of like poly resistors and of currents from one source. The table corrects α per band and does not depend on N. The pump's cascode biases and its dump follower take their currents from iref too: no other bias reaches the pump, and the cascode drops and the follower's bias then scale with the current they serve.

| figure | tt | slow | fast | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| itail / iref at 0.85 V | 11.66 | 11.79 | 11.52 | 11.88 | 11.50 | `make bench-ring-v2i` (itail_per_iref_mid; it moves by under 0.7 % from 0.5 V to vdd) |
| Icp at icp 7, 0.85 V (µA), up / dn | 149.8 / 150.2 | 128.1 / 128.8 | 187.0 / 187.0 | 124.5 / 125.0 | 189.2 / 189.6 | `make bench-cp-match` |
| up/down mismatch over vcp 0.5 to 1.2 V, icp 4 and 7 (%) | 0.69 | 1.23 | 0.28 | 0.72 | 1.47 | same (mismatch_pct) |

All figures here are schematic, with estimated wire loads.

## The table

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| icp | 4 | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 | 5 | 6 | 6 | 6 | 6 | 5 | 5 |

The codes were chosen from scratch runs of the same three measurements at the five corners (every band's Kvco/f at 0.85 ± 0.025 V, Icp at icp 7 from cp_match, R from lpf_ac). For each band we took the code whose worst corner lies furthest inside × 0.70 to × 1.27 of the nominal gain, 150 µA × 4 kΩ × 0.31 /V. The runs below use the table and confirm it.

## Gain at the preset

`make bench-cp-gain CORNER=X` (benches/cp_gain.sp) measures, in one run at one corner, R as the explicit resistor plus R_mult from the filter's impedance at 1 MHz, Icp from the pump on the V2I's iref at the band's code with up held on into 0.85 V, and Kvco/f of the V2I and ring, loaded by the output buffer, from two transients at 0.825 and 0.875 V (trap, 50 steps a cycle, 15 cycles measured from the tenth rise). It prints these for each band that it runs, the gain Icp · R · Kvco/f and its ratio to the nominal.

| corner | R (Ω) | Icp at icp 7 (µA) | ratio, lowest (band) | ratio, highest (band) |
|---|---|---|---|---|
| tt | 4000 | 149.8 | 0.959 (15) | 1.059 (10) |
| slow | 4514 | 128.1 | 0.761 (15) | 0.913 (5) |
| fast | 3454 | 187.0 | 1.058 (15) | 1.165 (10) |
| slow_cold | 4632 | 124.5 | 0.988 (9) | 1.283 (0) |
| fast_hot | 3413 | 189.3 | 0.703 (15) | 0.814 (10) |

| band | Kvco/f tt | Icp tt (µA) | ratio tt | ratio slow | ratio fast | ratio slow_cold | ratio fast_hot |
|---|---|---|---|---|---|---|---|
| 0 | 0.388 | 120.2 | 1.002 | 0.848 | 1.110 | 1.283 | 0.737 |
| 1 | 0.385 | 120.2 | 0.996 | 0.848 | 1.102 | 1.270 | 0.734 |
| 2 | 0.381 | 120.2 | 0.985 | 0.844 | 1.094 | 1.249 | 0.731 |
| 3 | 0.379 | 120.2 | 0.979 | 0.844 | 1.087 | 1.212 | 0.724 |
| 4 | 0.378 | 120.2 | 0.978 | 0.849 | 1.079 | 1.180 | 0.728 |
| 5 | 0.375 | 130.1 | 1.049 | 0.913 | 1.151 | 1.200 | 0.781 |
| 6 | 0.370 | 130.1 | 1.035 | 0.908 | 1.135 | 1.125 | 0.775 |
| 7 | 0.363 | 130.1 | 1.017 | 0.894 | 1.113 | 1.040 | 0.768 |
| 8 | 0.365 | 130.1 | 1.022 | 0.897 | 1.124 | 1.032 | 0.774 |
| 9 | 0.359 | 130.1 | 1.003 | 0.872 | 1.100 | 0.988 | 0.764 |
| 10 | 0.352 | 139.9 | 1.059 | 0.910 | 1.165 | 1.057 | 0.814 |
| 11 | 0.344 | 139.9 | 1.035 | 0.872 | 1.147 | 1.068 | 0.801 |
| 12 | 0.344 | 139.9 | 1.036 | 0.859 | 1.147 | 1.132 | 0.802 |
| 13 | 0.341 | 139.9 | 1.026 | 0.836 | 1.135 | 1.177 | 0.786 |
| 14 | 0.344 | 130.1 | 0.962 | 0.775 | 1.061 | 1.153 | 0.722 |
| 15 | 0.343 | 130.1 | 0.959 | 0.761 | 1.058 | 1.189 | 0.703 |

Every band holds at tt, slow and fast with at least 8 % to spare (band 15 at slow, band 10 at fast). At the crossings two cases are out and one is at the edge:

- bands 0 and 1 at slow_cold read × 1.283 and × 1.270, 1.0 and 0.02 % over (× 1.268 for band 1 in an earlier run of the same deck, so it sits on the edge). No ratio uses them there: they reach only 261 and 278 MHz at vctrl = 1.2 V (scratch runs of the V2I, ring and output buffer);
- band 15 at fast_hot reads × 0.703, inside by less than a rounding step. No ratio uses it there either: it runs at 1288 MHz at 0.5 V (the same scratch runs).

Across the five corners the gain of one band spreads by × 1.69 to × 1.74 in bands 0, 1, 2 and 15, against × 1.81 for the window, and a code step is × 1.07 to × 1.09 there, so no static table can leave room for rounding in those bands. The ratio holds process well: at one temperature the gain of a band moves by × 1.17 at most between ss and ff (slow against fast_hot at 125 °C, slow_cold against fast at -40 °C). It does not hold temperature: from slow to slow_cold the gain of a band rises by × 1.13 to × 1.56, and from fast_hot to fast (which also changes the supply from 1.71 to 1.89 V) by × 1.43 to × 1.51. Two terms move with it, both outside the ratio:

- α of the ring rises at cold in the low bands (Kvco/f of band 0 is 0.516 /V at slow_cold and 0.340 /V at slow);
- the V2I's transconductance is only partly set by R_v2i. The native tuning device's 1/gm is about 1.4 times R_v2i (d itail / d vctrl at 0.85 V is 70.2 µS at tt against 2.2 / 13 kΩ = 169 µS), so the tuning gain follows the device's mobility: 70.7 µS at slow_cold and 52.6 µS at slow (`make bench-ring-v2i`, kvi_per_v × itail_mid_ua).

A V2I degenerated well beyond 1/gm would take out the second term, but it would also move the held band over temperature (see v2i-temperature.md), so it is left for the V2I's next revision.

Through signoff xhigh_po is flat over temperature. On the kit's plain models, where it falls by 20 % from -40 to 125 °C, the gain at tt runs from × 1.25 to × 1.36 cold to × 0.66 to × 0.75 hot (plain-models.md), so until R_v2i alone sets the V2I's transconductance the ratio does not cancel the resistor either.

### Rows in the loop's configuration

The deck runs the bands whose bits are set in band_mask, every band by default, and prints the bands that it ran. The rows gain_ratio_min, gain_ratio_max and icp_floor of signoff/empress.toml set band_mask = 33025, so CI runs bands 0, 8 and 15 alone. Band 0 carries the table's lowest code, so icp_low_min_ua is the same as in a full run. The three bands leave out band 10, the highest ratio at tt and fast.

| corner | ratio_min (band 15) | ratio_max (band 8) | icp_low_min_ua (band 0) | CPU time (s) |
|---|---|---|---|---|
| tt | 0.959 | 1.022 | 95.4 | 262 |
| slow | 0.761 | 0.898 | 84.2 | 255 |
| fast | 1.058 | 1.124 | 117.7 | 275 |
| limit | 0.70 or more | 1.27 or less | 120 or more | |

Runs: `signoff sim signoff/empress.toml gain --corner X`, schematic, one at a time. Both ratio rows are met at the three corners, and icp_floor is missed at all three, as the next section explains. At tt the full run of the same deck (`make bench-cp-gain CORNER=tt`, all 16 bands, 1458 CPU-seconds) gives the same figures for bands 0, 8 and 15 to the digits printed, and a ratio_max of 1.059 (band 10).

## Icp at the window's low end

Because Icp follows itail, a code's current at vctrl = 0.5 V is 0.76 to 0.84 of its value at the preset. The lowest Icp that the table gives at 0.5 V (icp_low_min_ua) is 95.4, 84.2, 117.7, 75.8 and 127.5 µA at tt, slow, fast, slow_cold and fast_hot, under the plan's 120 µA floor at three corners. The floor and the gain window cannot both hold with this ring and V2I. The gain divided by Icp at 0.5 V is R · Kvco/f · itail(0.85) / itail(0.5), whatever k and the code, and the window's top over 120 µA allows 1.27 × 0.186 / 120 µA = 1968 Ω/V. It is 1850 Ω/V in band 8 at tt, but 2340 in band 8 and 3150 in band 0 at slow_cold. Meeting the floor at slow_cold needs icp 11 in every band, which puts the gain at × 1.4 to × 2.0 there. We kept the bandwidth, which the specification binds at every corner, and the floor stays open with these figures (see cp-loop-gain-table.md).

## Largest current and the dump follower

The largest Icp the table can emit is icp 6 with the V2I at vctrl = vdd: 293.6 µA at fast (icp_top_max_ua; 220.9, 171.7, 190.8 and 243.7 µA at tt, slow, slow_cold and fast_hot). The dump follower sinks its bias, 44 × iref, and sources more. `make bench-cp-pulse` prints that bias at vctrl 0.5 V and at vdd, and trains of three single-sided up pulses at icp 6 with vctrl = vdd, one a reference cycle, from vcp 0.5 V:

| corner | Icp (µA) | follower bias at 0.5 V / vdd (µA) | qerr 2 ns (%) | qerr 10 ns (%) | vcp − dump, 2 ns / 10 ns (mV) |
|---|---|---|---|---|---|
| tt | 221.0 | 438 / 836 | 2.11 | -0.89 | 82 / 111 |
| slow | 171.8 | 386 / 652 | 1.91 | -1.03 | 75 / 136 |
| fast | 293.7 | 538 / 1101 | 2.13 | -0.93 | 87 / 95 |
| slow_cold | 190.8 | 379 / 772 | 2.49 | -0.10 | 67 / 90 |
| fast_hot | 244.2 | 537 / 858 | 1.49 | -1.52 | 92 / 150 |

qerr is the charge into the filter over the train, less three times Icp times the width, as a share of the latter. With an ideal follower the same train gives 2.08 and -0.90 % at tt (cp-dump-follower.md), so what is left is the pump's switching and its output resistance, not the follower.

The pump itself carries the largest current within its compliance. `make bench-cp-match` ramps vcp from 0.45 V to vdd − 0.45 V at icp 15 and 0.85 V, where Icp is 189 to 287 µA, and the current moves by at most 1.83 % (compliance_icp15_pct) at tt, slow, fast and slow_cold, and by 4.0 % at fast_hot at 287 µA, above the 244 µA the table can emit there.
