# lpf: boost's fall steps vctrl down

In the loop bench, boost held high through the preset and the first 32-cycle window took vctrl from 959 to 922 mV when it fell at 1.28 µs (tt, see the loop settling note). The release bench lets boost fall alone, 2 µs after the preset's release, with the pump idle. vctrl falls within about 100 ns and stays down (`make bench-lpf-release CORNER=X`, schematic, with the release switches):

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| boost_step_mv (200 ns) | -95.9 | -112.6 | -86.9 | -74.7 | -129.9 |
| boost_step_1us_mv | -97.8 | -117.4 | -87.5 | -78.2 | -130.7 |
| node B, 1 µs after (boost_b_step_1us_mv) | -77.9 | -96.8 | -66.8 | -62.9 | -103.1 |

The release switches did not change it. Before them the same bench gave -97.8, -117.4, -87.5, -78.2 and -130.7 mV at 1 µs.

## Cause

Boost raises Ib and the matched source fourfold, so M1, a diode, runs at four times its lock current and node B sits higher by the difference in M1's gate voltage. When boost falls, node B falls to its lock value. C1 holds the voltage between node A and node B, so node A follows node B down, and the filter settles with vcp and vctrl at node A's new level. The further 15 to 28 mV comes from the transition itself. The matched source drops to a quarter at once, while M2 keeps sinking the old current until node B has fallen, and that difference is taken from node A.

This is not charge from a switch, so a slower or ordered turn-off of the boost units cannot remove it. At the oscillator's 0.343 /V at tt, the step moves the frequency by about 3 %, which the loop must then pull back.

## Not fixed

Node B stays put only if M1 and M2 keep their current density through boost. That means switching three more M1 units and 45 more M2 units (W 20, L 4) in with boost, beside the 45 matched source units that boost already adds, so that the mirror's ratio stays 15. The M2 units alone are about 3600 µm², a little under a third of C1's area. That is a change to the plan's multiplier, and it is left open.
