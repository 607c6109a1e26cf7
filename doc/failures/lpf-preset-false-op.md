# lpf: false operating points in the preset bench

With the tap string in place, `make bench-lpf-preset CORNER=slow_cold` printed plev15_mv = 2928 and ileak_na = 9.2e7. Both were false DC solutions of the kind in the note on xhigh_po runaway. At code 15 vcp sat at -43 V and node A at -2.5 V, while the servo's replica node was at its right level (1.2205 V). In the idle instance, node A hangs on R alone, because the multiplier's output is two current sources, and Newton ran away there at one of the three leakage points.

No DC current flows in R3 or R in either case, so the bench now ties vcp to vctrl in the level and strength instances, and holds node A at the forced voltage in the idle instance, as the compliance bench does. The same bench now gives 1220.1 mV and 0.020 nA at slow_cold.

A false solution had been printed as a figure. The preset bench now voids its run when a level leaves the rails or the idle current passes 1 uA, and the servo bench does the same when vcp or node A leaves the rails.
