# cp gain bench: end step at fast_hot

The gain bench at fast_hot (`make crossings-blocks`, bands 0, 8 and 15) printed every figure, but signoff voided the run and left the three gain rows unmeasured. ngspice had stopped band 0's run at vctrl = 0.875 V with "Timestep too small; time = 1.01158e-07, timestep = 5.49774e-23". The same deck with band 0 alone stopped at the same point.

The time was the run's own stop. The deck ends each gain run after 46 periods of the band's probe, with the maximum step at 1/50 of a period, and in this run the last accepted point fell 5e-23 s short of the stop. The step that was left is far below ngspice's smallest, so the analysis reports it as a failure, although the 40 rises that the measure needs had all been simulated.

The stop is now rounded up to a whole 0.1 ns, which adds at most one step. ngspice takes its first step from the maximum step when the stop is over 100 steps away, so the time points up to the old stop should not move. With the change the run at fast_hot completes with the figures that the voided run had printed, and the runs at the locked corners are below.

| run | result |
|---|---|
| `make crossings-blocks`, fast_hot, stop at 46 probe periods | voided: time step too small at the stop, 1.01158e-07 s |
| the same bench with band 0 alone (`--at band_mask=1`) | the same stop, at the same time |
| stop rounded up to 0.1 ns (`make build/crossings/cp-gain-fast_hot.verdict`) | completes, figures in the note 'Crossings' |
| stop rounded up, `signoff sim signoff/empress.toml gain` at tt, slow and fast | ratio 0.959 to 1.022, 0.761 to 0.898 and 1.058 to 1.125, icp_low_min_ua 95.4, 84.2 and 117.7 |
| the deck before the change at fast, through a scratch configuration with the same band mask | every printed figure equal to the run above at fast |
