# pfd: device budget of about 140 missed

The detector is 160 transistors after flattening: four kit flip-flops of 28, the kit or2 of 6 and 42 of our own. The first drawing had 168. The flops and the or2 leave 22 for the reset, the four aligned outputs and both late delays, and we found no version under 160 that keeps the overlap within 250 to 400 ps at every corner and the gain linear through zero.

The overlap holds its range because the reset ramp is a weak PMOS (L 0.25), whose current moves least over the corners, and because the slow inverter in the set path (NMOS L 0.5) cancels the spread of the other gates in the reset path. That inverter must settle before the reset arrives, and the outputs must be gated by rstb so that the reset-to-Q delay of the flops stays out of the overlap.

Attempts, each against the drawn detector, with 15 fF on each output, run through `signoff sim` on scratch netlists with a short probe deck (20 ns reference period) or a copy of the timing bench:

| change | devices saved | result |
|---|---|---|
| outputs not gated: qu, a slow inverter, a strong inverter, then the inverter and pass gate | 8 | overlap 372 / 441 / 543 ps at fast / tt / slow |
| the same with a faster reset chain | 8 | 325 / 387 / 475 ps |
| the same with the slow inverter at L 1 | 8 | 194 ps at tt, and up minus dn 118 ps at a 100 ps lag, because the slow node had not settled |
| the slow edge in the gating NAND (NAND, inverter, inverter and pass gate) | 4 | 251 / 271 / 294 ps, but up minus dn 121 ps at a 100 ps lag and 1033 ps at 1 ns |
| gating by the slow reset node through a NOR | 4 | runt pulses, up peaked at 0.91 V |
| plain NAND2 in place of the split stack for the reset | 2 | up minus dn 106.3 ps at a 100 ps lag against 103.1 ps at a 100 ps lead, 1008 against 1002 ps at 1 ns (split stack: 104.5 and 104.6, 1005.2 and 1005.1) |
| MIM ramp capacitors in place of the PMOS gates | 2 | late trip point 1.43 to 2.75 ns over the corners, see pfd-late-threshold.md |
| late delays from up and dn, flops clocked by ref and fb | 8 | kept, see pfd-late-narrow-fb.md |
