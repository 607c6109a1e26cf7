# mmd: the first output after release does not follow N

The logic releases the divider's reset on a reference edge so that the first feedback edge comes one reference period later, near the next reference edge. The synchroniser in the MMD passes the release on the first clock edge after it, so the divider counts from that edge, and the first fb edge must be launched by the clock edge N edges after it. Every later fb edge comes N edges after the one before.

## Symptom

On the schematic the first fb edge after release was launched by the 17th clock edge, counted from the first one after release, at N = 16, 23 and 30 alike. Every later fb edge came N clock edges after the one before. Runs: the divider runs of `make params CORNER=tt` (benches/params.py, the MMD clocked at N × 25 MHz from a kit buffer, with the release half a clock period from an edge so that no edge is in doubt).

At N = 30 the first feedback edge therefore came about 13 oscillator periods (17 ns) ahead of its reference edge, so the detector started acquisition with up to 17 ns of phase error instead of about one oscillator period. That is a large single-sided pump pulse at release, the case that the multiplier's class-A limit makes slow.

## Cause

Each cell holds two bits, a (the prescaler flop) and modout (the modulus flop). At each rising edge of its clock, a takes NOT(a OR (modout AND p)) and modout takes a AND modin, and out rises on every edge that sets a. With modin high a cell runs (1,0), (0,1), (1,0) for p = 0 and (1,0), (0,1), (0,0), (1,0) for p = 1, so it swallows one input edge only on the edge after its own modout was high.

A cycle of the chain ends on the edge where mod0 rises. On that edge every cell is at a = 0, modout = 1, whatever the ratio, because the modulus signal has just passed back from cell 3 to cell 0. The next edges then swallow one edge in each cell whose p is set, and mod0 rises again N edges later.

The old reset held every cell at a = 1, modout = 0 (py and my pulled low). In that state no modulus signal has passed any cell, so the first pass swallowed nothing and mod0 first rose 15 edges after the first clock edge at every ratio. The retimer, a flop on mod0, then launched fb one edge later, on the 17th edge.

We checked the other ways out with a state-level model of the chain (a scratch Python script of the two update rules, the one-flop synchroniser and the output, run over all 256 reset states and N = 16 to 31):

- With the retimer kept, no reset state that is the same at every ratio gives N edges. The state one step after the end of a cycle would, but which cells move in that step depends on p0 to p2, so the reset would need logic on the ratio bits.
- The end-of-cycle state with the retimer kept gives N + 1 edges, and because mod0 is high in that state the retimer must also be held low for one more edge, or it launches a false fb on the second edge after release.

## Fix

Every cell now resets to the end-of-cycle state, a = 0 and modout = 1, and fb is taken from mod0 through two inverters instead of a second flop. mod0 is the output of cell 0's modulus flop, which is clocked by clk, so fb is still launched by a clock edge. The first clock edge after release is the one that the synchroniser spends, the next one loads the programmed modulus, and fb rises N edges after the first.

| device | node, in reset | size and reason |
|---|---|---|
| MR1, MR2 | rstb = NOT rst | W 0.42: changes only at reset and release |
| MA11 (was an NMOS to vss) | py held high by a PMOS on rstb | W 0.42 L 0.2: px is held low, so nothing fights it; L 0.2 for the leakage of a dynamic node |
| MA17 | px held low | W 0.42: keeps py from evaluating low in cell 0, whose clock runs in reset |
| MA18 | a held low | W 0.42: a has no pull-up while py is high, and cells 1 to 3 get no clock edge in reset |
| MM8 (was an NMOS to vss) | my held high by a PMOS on rstb | as MA11 |
| MM14 | mx held low | W 0.42: keeps my from evaluating low in cell 0 |
| MM15 | mb held low, so modout is high | W 0.42: mb has no pull-up while my is high |

Every node of every cell is driven in reset, so the operating point needs no clock edge, which the note on the MMD's operating point at fast, -40 C asks for. rst now drives six gates in each cell, so the wire load on rst_sync is 44 fF by the rule (24 gates and 40 µm) instead of 28 fF.

MA17 and MM14 hold px and mx against their clocked pull-ups while clk is low. In cell 0 that is half of each period during reset, and in cells 1 to 3, whose clocks stay low, it lasts through reset. That costs supply current during calibration only. We preferred it to a PMOS in series with the pull-ups, which would add a fourth device to the px recharge path that sets the cell's speed (see the note on the div23 modulus path).

Because mod0 is high in reset, fb is now high in reset and falls on the second clock edge after release. The detector takes fb only on rising edges and is held off in reset, so it sees no edge there. The real-number model holds fb low in reset, which gives the detector the same edges.

## Results

Schematic with wire loads. `make bench-div-ratio` runs the MMD from the output buffer at 750 MHz and prints first_edge_N, the number of clock edges from the first one after release to the one that launches fb, and first_edge_error, the largest difference from N over N = 16, 23, 31 and 30.

| corner | first_edge_16, 23, 31, 30 | first_edge_error | ratio_16, 23, 31, 30 | tclk_fb_ps | power_mw at N = 30 |
|---|---|---|---|---|---|
| tt | 16, 23, 31, 30 | 0 | 16, 23.001, 31.001, 30 | 229 | 0.326 |
| slow | 16, 23, 31, 30 | 0 | 16, 23.001, 31.001, 30 | 299 to 300 | 0.304 |
| fast | 16, 23, 31, 30 | 0 | 16, 23.001, 31, 30.001 | 180 to 182 | 0.355 |
| slow_cold | 16, 23, 31, 30 | 0 | 16, 23.001, 31.001, 30 | 297 | 0.275 |
| fast_hot | 16, 23, 31, 30 | 0 | 15.999, 22.999, 30.999, 30 | 214 to 215 | 0.319 |

Before the fix the same bench at tt printed first_edge_cycles 17 at every ratio (the 17th edge, 16 in the count above, a first_edge_error of 15), tclk_fb_ps 126 and power_mw 0.356. tclk_fb_ps is now the modulus flop and two inverters instead of the retimer, a fixed delay that the loop takes up.

`make bench-div-fmax` bisects the clock rate at which N = 16 and 31 both divide right. Its run now lasts 8 + 2N clock periods after release, because the second fb edge comes 2N + 1 edges after it. fclamp_mhz is the highest ring frequency at vctrl = vdd in any band (`make bench-ring-bands` at the same corner). The old figures come from a scratch copy of the fmax deck with the previous cell and MMD netlists.

| corner | fmax_mhz before | fmax_mhz after | fclamp_mhz | fmin_mhz |
|---|---|---|---|---|
| tt | 2250 | 2312.5 | 1451.2 | 20 |
| slow | 1875 | 1875 | 1079.6 | 20 |
| fast | 2750 | 2812.5 | 1982.4 | 20 |
| slow_cold | 1500 | 1562.5 | 1132.9 | 20 |
| fast_hot | 2437.5 | 2437.5 | 1659.5 | 20 |

The bisection steps by 62.5 MHz, and every figure moved by one step or none, so the cell kept its speed. fmax stays at least 38 % above fclamp (slow_cold).

Supply current of the MMD in reset, N = 16 (four cells with p = 0) and N = 31, from a scratch copy of the ratio deck run with ngspice at each corner:

| corner | before, µA | after, N = 16, µA | after, N = 31, µA | px, mx in reset, V |
|---|---|---|---|---|
| tt | 179 | 424 | 227 | 0.19, 0.21 |
| slow | 148 | 362 | 193 | 0.26, 0.29 |
| fast | 229 | 532 | 286 | 0.18, 0.18 |
| slow_cold | 132 | 283 | 152 | 0.13, 0.14 |
| fast_hot | 195 | 473 | 255 | 0.23, 0.25 |

rst_sync now falls 279 to 491 ps after the first clock edge (245 to 433 ps before, same scratch runs), so at 750 MHz it falls while clk is still high at every corner, 149 ps before clk falls at slow_cold. A scratch clock sweep through the fmax bench's inverters still gave a first edge of N at N = 16 and 31 where the release falls in the low phase: up to 2.0 GHz at tt and 1.5 GHz at slow_cold.

Without the retimer the MMD puts four gates fewer on clk. The output buffer's clk wire load (39 fF) still counts them, 4 fF high by its rule, and was left as it is. `make bench-outbuf-drive CORNER=tt` gave rise_ps 115 to 122, fall_ps 93 to 100, duty_pct 49.2 to 50.5, mon_mhz 93.75, power_mw 0.75 and fmax_mhz 2031.

## Model parameters

The divider part of benches/params.py, run alone at tt through `signoff sim` (a scratch configuration whose command builds the script's Corner and calls its mmd()), failed with "too few clock or output edges after release" at N = 23. Its runs lasted N + 20 clock periods, and the second fb edge now comes 2N + 1 edges after release. The script now runs each divider for N + 35 periods, which covers a first edge as late as edge 32 and the edge after it.

`make params CORNER=X` (schematic with wire loads) now gives mmd_first_base 1 and mmd_first_per_ratio 1 at tt, slow, fast, slow_cold and fast_hot, so the first edge is edge 1 + N counted from the first one after release, as in the model's count. mmd_delay is 205, 274, 160, 279 and 192 ps at those corners, against 109, 148, 81 and 152 ps before at the first four.
