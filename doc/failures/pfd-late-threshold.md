# pfd: late flag missed a 3 ns lag and lead at slow

The ramp capacitor was first a W 3.2 / L 3.5 PMOS gate. The ramp crossed mid-supply 2.15, 2.40 and 2.77 ns after the pulse started at fast, tt and slow, and at slow both late_lag3 and late_lead3 were 0. The flop's D threshold and setup time add 0.2 to 0.3 ns there, so the flag tripped beyond 3 ns. Runs: the timing bench on that netlist through `signoff sim` at each corner.

Attempts:

| ramp capacitor | trip point, fast / tt / slow (ns) | late_lag3 and late_lead3 at slow |
|---|---|---|
| PMOS gate W 3.2 / L 3.5 | 2.15 / 2.40 / 2.77 at mid-supply | 0 |
| MIM 7 x 7 um, on the earlier delay from ref with an 18 ns fb | 1.43 / 1.97 / 2.75 at mid-supply | 1 |
| PMOS gate W 2.4 / L 3.5 | 1.7 / 2.1 / 2.5 from the late bench | 1 |

The MIM costs no transistor but follows its own corner, which adds to the PMOS current's spread, while the gate capacitance shrinks where the PMOS is slow. W 2.4 is kept. Its trip points, from `make bench-pfd-late CORNER=...`, sit 0.7 ns above the 1 ns checks at fast and 0.5 ns below the 3 ns checks at slow.
