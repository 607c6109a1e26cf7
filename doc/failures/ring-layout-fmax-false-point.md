# Band-15 bench on the V2I's false point

After the rows of stages were moved 3 um further apart, `signoff sim signoff/ring.toml ring --corner slow` gave fmax_mhz = 462.3 against 765.9 MHz on the ring before the move, although LVS matched and the stage outputs' wire had fallen by about 1 fF. The run's operating point had xv2i.tune_src at 65.3 V, the V2I's known false point with no tuning current, so the ring ran on I_fix alone. The bench had none of the node sets that the V2I's own bench uses, and the small change in the ring's wiring was enough to move Newton's path.

The bench now sets the same node sets on tune_src, sense and tune_top, measures tune_src over the counted cycles and prints no figure when it lies outside 0.02 V to vctrl. The same layout then gave 769.2 MHz at slow with tune_src at 0.43 V.
