# V2I: false point above vdd with the clamp left at one unit

With the tail path at ten times its current and MCP still one unit, `make bench-ring-bands CORNER=slow` gave band 0 at 153.2 MHz against 201.1 MHz and lost band 1 onwards. The operating point at vctrl 0.85 V was the true one, but once the deck stepped vctrl to 0.5 V the V2I sat with tune_src at 128 V and 73.8 mA flowing back into the supply (the bands deck repeated with its transient's means printed, ss at 125 °C).

MCP removes the solutions above vdd because its drain junction conducts once tune_src passes vdd by 0.6 V, and it has to carry whatever the body's negative resistance offers at those voltages. Ten units of RV offer ten times the current of one, and a single W 0.42 junction with its series resistance no longer outweighed them.

MCP is now ten units, one for each unit of RV. The same deck then gives 201.2 MHz at 0.5 V with tune_src at 0.18 V, and the bands bench at slow gives 201.1 MHz for band 0.

Plain operating points of the bias, V2I and the ring's tail diode at vctrl 0.3 to 1.85 V in 0.05 V steps, each from ngspice's default start, from gmin stepping and from source stepping, found tune_src at 65 to 66 V in 4 of 288 points on the first cut (tt, plain Newton, at 0.3 and 1.0 V; slow, gmin stepping, at 0.7 and 1.15 V) and in none of 288 on the scaled V2I at tt, slow and fast. No start found tune_src below vss on either, so the point below vss that the loop bench holds off by .ic was not reached by these decks.

## A point near 65 V remains

With MCP at ten units, `make bench-ring-v2i CORNER=slow` gave itail_mid_ua = 526.4 and kvi_per_v = −6.02: its operating points at 0.85 and 0.9 V had tune_src at 65.29 V, no tuning current and itail equal to I_fix. The first cut has the same point. The plain operating points above found it on the first cut at slow (gmin stepping, 0.7 and 1.15 V) and at tt (plain Newton, 0.3 and 1.0 V), at 65.29 and 66.03 V, and the first-cut V2I bench only missed it by its order of analyses. The body's resistance falls through zero near 62 V on an L 9 unit, so just above that voltage it can supply whatever MCP's junction draws, and no clamp on tune_src removes that solution. MCP only removes the points at hundreds of volts and above.

The V2I bench now sets tune_src, sense and tune_top near their true levels for every operating point, as the pump benches do, and prints false_points, the count of its transfer points with tune_src outside 0.02 V to vctrl. It gives 0 at tt, slow and fast, and its transfer figures at slow (itail, iref, kvi_per_v, clamp_ratio) are within 0.03 % of the run made before MCP was scaled. A clamp that removes the point, for example by bounding the voltage across each unit of RV, has not been built.
