# mmd: the first output after release does not follow N

The logic releases the divider's reset on a reference edge so that the first feedback edge comes one reference period later, near the next reference edge. On the schematic the first fb edge after release is launched by the 17th clock edge, counted from the first one after release, at N = 16, 23 and 30 alike. Every later fb edge comes N clock edges after the one before. Runs: the divider runs of `make params CORNER=tt` (benches/params.py, the MMD clocked at N × 25 MHz from a kit buffer, with the release half a clock period from an edge so that no edge is in doubt).

At N = 30 the first feedback edge therefore leads its reference edge by 13 oscillator periods (17 ns), and at N = 16 it lags by one period, so the detector starts acquisition with up to 17 ns of phase error instead of about one oscillator period. That is a large single-sided pump pulse at release, the case that the multiplier's class-A limit makes slow.

The real-number model carries the measured behaviour (mmd_first_base 17 and mmd_first_per_ratio 0 in each parameter file), and the logic bench's cold starts lock with it. The cause in the 2/3 cells was not looked into. The fix belongs to the divider, which should load the programmed modulus at release, and this note stays open until a rerun of `make params` gives mmd_first_per_ratio 1.
