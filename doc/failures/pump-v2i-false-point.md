# pump: two mismatch samples start the V2I on a false point

In the first whole CI run of the pump bench with each run started from its filter's equilibrium, two of the 20 mismatch samples at tt printed no figure, so phase_error_mismatch read as not measured:

| sample | run | tune_src |
|---|---|---|
| seed 10 | the check run | -51.63 V (the false point below vss) |
| seed 20 | the hold run | 0.000 V |

## Cause

The V2I's xhigh_po degeneration has false solutions (doc/failures/v2i-false-point-below-vss.md, doc/failures/v2i-scaled-clamp.md). Each deck found its operating point by gmin stepping from the V2I's node sets alone. With the scaled tail path and a sample's mismatch, that start reached a false point in these two decks, where the nominal run and the other samples did not. The bench refused both points, as it should, but had no other start to try.

## Fix

The hold run and the check run now try three starts in turn: gmin stepping from the node sets, source stepping from the node sets, and gmin stepping from no node sets. The first start with which both find the V2I on its true point is kept for the closed run, whose first point is checked too, and the run prints it as v2i_start. The devices and their order are the same in every start, so a sample keeps its mismatch.

Both samples, run again by hand from the CI run's header and netlist (`python3 benches/pump.py` with that run's SIGNOFF_* settings), found the true point at the second start and settled: seed 10 at -136.3 ps, seed 20 at -45.2 ps.
