# Plain models over temperature

Through signoff the xhigh_po body has no temperature coefficient. The combined models that signoff loads carry its tc1 on a .model card, and ngspice ignores a .model card's tc1 for a voltage-dependent resistor. The kit's plain ngspice models keep it on the instance: W 1.41, L 9 reads 14.41 kΩ at -40 °C, 13.00 kΩ at 27 °C and 11.49 kΩ at 125 °C. R_v2i, the filter's R, R3, the bias resistor and the V2I's filter resistor are all xhigh_po, so every figure that rests on them is run once more on the plain models, outside CI:

    make plain-temp

It wraps each deck with `.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` at tt, ss or ff, the leaf netlists from build/netlist, the supply and the temperature, and prints the deck's figures (benches/plain.py). It judges nothing. The plain library's ss and ff sections keep typical resistors and capacitors, so these runs move the transistors and the temperature only. The supplies follow the specification's corners: 1.8 V at tt, 1.71 V at ss, 1.89 V for ff cold and 1.71 V for ff hot. Every figure below is schematic, with estimated wire loads.

## Held band

ring_held, the preset frequency of bands 0, 8 and 15 with the V2I at vctrl = 0.85 V (MHz):

| run | band 0 | band 8 | band 15 |
|---|---|---|---|
| tt, -40 °C | 279.5 | 489.4 | 954.1 |
| tt, 125 °C | 318.8 | 535.0 | 1029.8 |
| ss, -40 °C | 236.5 | 402.2 | 713.2 |
| ss, 125 °C | 264.7 | 443.1 | 805.4 |
| ff, 1.89 V, -40 °C | 339.2 | 584.8 | 1208.3 |
| ff, 1.71 V, 125 °C | 383.5 | 639.4 | 1248.2 |

From cold to hot a held band runs 7.9 to 14.0 % fast at tt, 10.2 to 12.9 % at ss and 3.3 to 13.0 % at ff, against about 3 % of tuning room. Through signoff the same bench moves it by -6.3 to +3.3 % (v2i-temperature.md, which also gives the cause).

## Preset levels

lpf_preset with the tap string (mV, except the last three columns). `python3 benches/plain.py --jobs 1 --folder build/plain_preset benches/lpf_preset.sp`, the same wrapper as `make plain-temp`, run once on the committed deck:

| run | code 0 | code 1 | code 8 | code 15 | code 8 error | step, least to most | source, sink (µA) | Rout (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 449.2 | 499.1 | 848.7 | 1285.5 | -1.33 | 49.92 to 49.93 | 421, 412 | 1435 |
| tt, 125 °C | 449.8 | 499.7 | 849.2 | 1286.1 | -0.81 | 49.92 to 49.93 | 386, 385 | 1566 |
| ss, 1.71 V, -40 °C | 426.1 | 473.5 | 805.4 | 1220.1 | -2.13 | 47.40 to 47.41 | 419, 399 | 1462 |
| ss, 1.71 V, 125 °C | 426.9 | 474.3 | 806.2 | 1221.0 | -1.26 | 47.40 to 47.43 | 384, 381 | 1597 |
| ff, 1.89 V, -40 °C | 472.1 | 524.5 | 891.6 | 1350.5 | -0.86 | 52.44 to 52.45 | 422, 419 | 1423 |
| ff, 1.71 V, 125 °C | 426.9 | 474.2 | 806.0 | 1220.7 | -1.52 | 47.38 to 47.40 | 387, 390 | 1558 |

The levels are ratios of like resistors across vdd, so the resistor's coefficient drops out: code 8 lies within 2.2 mV of 0.85 V · vdd / 1.8 in every run, and moves by under 1 mV from -40 to 125 °C. Code 1 stays under 500 mV and code 15 over 1220 mV at 1.71 V. The driver's strength moves by about 8 % with temperature. The earlier levels, a code current from the bias through a high_po resistor, read 0.52 to 0.60 V cold and 1.35 to 1.42 V hot at code 8 in the same wrapper, which is what the tap string replaced.

## Loop gain

cp_gain at the table's codes, as in the loop-gain note (ratio to 150 µA × 4 kΩ × 0.31 /V):

| run | R (Ω) | Icp at icp 7 (µA) | Kvco/f band 0, 8, 15 | ratio band 0, 8, 15 | ratio, lowest to highest (band) | Icp at 0.5 V, lowest (µA) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 4382 | 134.5 | 0.505, 0.475, 0.462 | 1.285, 1.308, 1.271 | 1.253 (4) to 1.355 (10) | 82.1 |
| tt, 125 °C | 3405 | 158.4 | 0.293, 0.282, 0.260 | 0.681, 0.710, 0.656 | 0.656 (15) to 0.751 (10) | 106.0 |
| ss, -40 °C | 4341 | 116.2 | 0.544, 0.438, 0.452 | 1.185, 1.031, 1.065 | 0.992 (9) to 1.185 (0), band 7 missing | 71.6 |
| ss, 125 °C | 3453 | 139.0 | 0.302, 0.279, 0.239 | 0.627, 0.626, 0.536 | 0.536 (15) to 0.659 (5) | 94.7 |
| ff, 1.89 V, -40 °C | 4426 | 152.4 | 0.487, 0.463, 0.428 | 1.416, 1.457, 1.347 | 1.347 (15) to 1.519 (10) | 92.9 |
| ff, 1.71 V, 125 °C | 3473 | 173.0 | 0.293, 0.287, 0.263 | 0.761, 0.805, 0.738 | 0.738 (15) to 0.849 (10) | 114.7 |

The resistor does not cancel out. R falls by 22 % from -40 to 125 °C, and Icp rises by 18 % at tt, but Kvco/f falls by 41 to 44 %, because the V2I's transconductance is set only partly by R_v2i (the tuning device's 1/gm is about 1.4 times R_v2i) and because I_fix, which follows the bias and with it the bias resistor, takes a larger share of itail when hot. The gain at tt therefore runs from × 1.25 to × 1.36 cold to × 0.66 to × 0.75 hot, at ss from × 0.99 to × 1.19 to × 0.54 to × 0.66, and at ff from × 1.35 to × 1.52 to × 0.74 to × 0.85. No static table holds that, and the gain window is met through signoff only because the resistor is flat there. Cancelling R needs a V2I whose tuning transconductance is set by R_v2i alone and an I_fix that does not follow the bias resistor, which is the same change the held band needs (v2i-temperature.md).

## Runs and failures

The make target ran once, with every bench as committed then. Its first pass failed three of the eighteen runs:

- cp_gain at tt and ss, -40 °C: the operating point put the V2I on its false point with no tuning current (the filtered bias line ibf sat 0.26 V under ib), so the ring did not start and the probe's measures failed. The pump benches now check the V2I after every analysis and run it once more with the other stepping method (cp-v2i-operating-point.md). tt, -40 °C then ran through. ss, -40 °C ran all 48 transients, but band 7's pair stopped at 1.3 ps with a time step too small on the internal node of the filter's resistor, so band 7 is missing from that row and its printed Kvco/f is band 6's, which a failed measure keeps;
- cp_gain at ff, -40 °C had not finished after 39 CPU-minutes, against about 20 for the others, and was stopped. Its second run, with the check, finished in about 35 CPU-minutes and is in the table above.

The reruns were made with `python3 benches/plain.py --only PROCESS:TEMP benches/cp_gain.sp`, which runs the same wrapper on the named conditions. They used cp_gain before its transients were lengthened from 42 to 46 probe periods.
