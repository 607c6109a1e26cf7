# lpf: DC solutions that run away on xhigh_po resistors

Several DC analyses ended on non-physical states, for example vctrl at -6.6 V and node A at -4.1 V with the internal nodes of R at tens of volts. It was seen in a scratch op deck whose logic inputs came from kit buffers (tt), in DC sweeps of node A (tt, slow and fast), in `lpf_preset` at fast and in `lpf_compliance` at fast (vcp at 1.2 V, 0.7 A into node A).

The xhigh_po body resistance depends on the voltage across it and falls below zero at about 7 V divided by its Efac term, which is tens of volts for the sizes used. Newton reaches that region at a node that hangs on such a resistor alone: the shunt's lower end when preset is low, vctrl on R3, and node A on R, since the multiplier's output is two matched current sources.

The fixes, kept:
- the preset shunt is res_high_po, whose model is linear, so its lower end is safe;
- R and R3 are wider and longer (W 5.73 L 4.96 and W 2.85 L 8.32), which pushes the negative region out;
- the benches that solve DC points use `.option noopiter`, pin vctrl (through an inductor in the AC bench), and hold node A with vcp and vctrl tied to it wherever a DC current is measured;
- logic inputs in the benches come from sources through 1 kOhm.

`.option rshunt=1e10` was tried and did not help in `lpf_preset` at tt. A deck that must find an operating point of the whole loop should start from `.ic` values.
