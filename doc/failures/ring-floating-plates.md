# Floating bank plates

Each bit of the bank in each stage is a MIM unit from p to a plate, an NMOS switch between the two plates, and a unit from the other plate to n. The plates had no DC path with the switch on or off, so their level was set only by junction leakage and by the swing rectified at the switch junctions.

## What was seen

In closed-loop runs of the whole loop on transistors, the phase error in lock sat at 220 to 320 ps and vctrl crept by 10 mV over 5 us. Bypassing the I_fix filter in the V2I did not change it.

The drift bench reproduces it in open loop (`make bench-ring-drift CORNER=tt`). It holds band 12 (about 800 MHz at tt, two bits open and two closed) at vctrl 0.85 V through 6 kOhm. The ring starts from the operating point with p0 and n0 held apart, as in the loop runs, and the frequency of the first window (50 to 150 ns) is compared with that of a late one (0.9 to 1.0 us). On the floating-plate ring the frequency fell by 3765 ppm within the first microsecond at tt. With Kvco/f at 0.35 to 0.37 /V at tt, this is the 10 mV that the loop had to add to vctrl.

## Cause

The operating point puts every plate at 0 V. Once the ring swings, its nodes average 1.17 V rather than the 1.45 V held on stage 0 at the start, and the units carry that step onto the plates. In the first window an open plate averaged -224 mV and swung down to -0.60 V. The plates then recovered only through the junctions and the open switch on the negative peaks. At tt the open plate rose by 82 mV in 1 us. The conduction of the open switch on the peaks and the junction capacitance at the plate change with that level, and the frequency changed with them. The recovery is faster hot and slower cold. At fast (-40 °C) the plates stayed near -289 mV and hardly moved within the run, so the level left by the start held for longer than 1 us.

## Fix

Every plate now has its own high_po resistor to vss (W 0.35, L 75, 76 kOhm at tt), 32 in all, and no transistor was added. A bit-3 plate settles in about 13 ns, a closed switch sees the full gate drive, and an open plate swings about vss.

We chose high_po over xhigh_po because of simulation cost. In a 150 ns scratch copy of the drift deck at tt, 32 xhigh_po resistors (L 20, 147 kOhm) raised the transient load time from 8.5 s to 26.8 s for the same 28,000 Newton iterations, about 20 us per resistor per iteration, because of the model's voltage-coefficient expression. The high_po resistors changed neither the iteration count nor the load time beyond the machine's run-to-run scatter. The length was chosen in scratch decks at tt built from the bands deck:

| Plate resistor | f band 15, 1.2 V (MHz) | f band 15, 0.5 V (MHz) | top overlap (%) |
|---|---|---|---|
| none (floating) | 1281 | 992 | 13.5 |
| xhigh_po L 20, 147 kOhm | 1289 | 1004 | 12.9 |
| high_po L 40, 41 kOhm | 1327 | 1047 | 11.2 |
| high_po L 75, 76 kOhm | 1270 | 997 | 12.8 |
| high_po L 150, 150 kOhm | 1206 | 943 | 14.6 |

A long resistor adds its poly capacitance to the plate, which loads an open unit (L 150 fell below the plan's 1.25 GHz for band 15). A short one loads the ring node resistively and speeds up the top bands at the cost of overlap. L 75 keeps the bands close to the floating-plate ring.

## Figures before and after

Drift, from `make bench-ring-drift CORNER=<corner>` on the fixed ring. The floating-plate figures come from the same deck run on the previous ring netlist through a scratch copy of benches/ring.toml (`signoff sim <copy> drift --corner <corner>`).

| Corner | drift_ppm before | drift_ppm after | open plate, first window (mV) before / after | open plate rise over 1 us (mV) before / after |
|---|---|---|---|---|
| tt | -3765 | 3.5 | -224 / 0.0 | 82 / 1.2 |
| slow | 705 | 1.8 | -15 / 1.3 | 105 / 4.3 |
| fast | -1.5 | 0.6 | -289 / -1.4 | 3.8 / 1.1 |

The drift deck takes 59 to 116 s of CPU a corner with either ring.

Bands, from `make bench-ring-bands CORNER=<corner>` (before: the same deck on the previous netlist):

| Corner | fmin_mhz before / after | fmax_mhz before / after | overlap_pct before / after |
|---|---|---|---|
| tt | 265.7 / 265.4 | 1280.8 / 1270.1 | 13.52 / 12.81 |
| slow | 201.5 / 201.1 | 1004.7 / 990.2 | 7.78 / 7.59 |
| fast | 383.9 / 383.8 | 1688.9 / 1688.0 | 15.33 / 14.26 |
