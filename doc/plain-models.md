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

lpf_preset as it stands here, where the preset level is a code current from the bias through a high_po resistor. The levels are being redesigned as a tap string across vdd, which takes the bias and the resistors out of them, so these figures show the present circuit only (mV, except the last three columns):

| run | code 1 | code 8 | code 15 | step, least to most | source, sink (µA) | Rout (Ω) |
|---|---|---|---|---|---|---|
| tt, -40 °C | 332.0 | 557.6 | 778.3 | 31.2 to 32.5 | 419, 421 | 1429 |
| tt, 125 °C | 874.7 | 1415.9 | 1586.5 | 9.8 to 83.0 | 416, 3125 | 1232 |
| ss, -40 °C | 308.9 | 518.5 | 723.3 | 28.9 to 30.3 | 418, 420 | 1433 |
| ss, 125 °C | 841.4 | 1349.2 | 1499.2 | 9.1 to 79.3 | 416, 3225 | 1173 |
| ff, 1.89 V, -40 °C | 356.3 | 598.6 | 835.7 | 33.5 to 34.9 | 420, 422 | 1426 |
| ff, 1.71 V, 125 °C | 892.1 | 1409.2 | 1521.3 | 7.8 to 84.2 | 441, 4350 | 843 |

Code 8 reads 0.52 to 0.60 V cold and 1.35 to 1.42 V hot, against 0.85 V. When hot the upper codes run into the driver's headroom (the step shrinks to 8 to 10 mV), and the strength test, which forces vctrl 0.6 V above the level, then lands above the supply, so its sink figure means nothing there.

## Loop gain
