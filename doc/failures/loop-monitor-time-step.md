# loop: the monitor's bridges halve the transistor run's time step

The self-test monitor (pll_monitor, unchanged, with a 32-cycle window) runs in Icarus inside the loop bench's transistor cycles, through ngspice's d_cosim. ref and mon reach it through an adc_bridge, and its done and count come back through a dac_bridge. The first runs with it at tt and slow (`make lock CORNER=tt`, and the loop bench through `signoff sim` at slow) were stopped by the bench's 30-minute time-out during the cycles run. At slow the cycles run had used more than 14 CPU-minutes (read from ps) before it was stopped, against 365 s for the same run without the monitor.

## Cause

ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE instance, and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). Truncation error then limits the step on every ring edge, where the 26.7 ps maximum step held it before. Scratch copies of the tt cycles deck, cut to 0.15 µs, gave:

| deck | time points | rejected |
|---|---|---|
| no monitor | 5955 | 183 |
| monitor | 11444 | 2893 |
| adc_bridge alone, no d_cosim | 11444 | 2893 |
| monitor with 10 ps bridge and d_cosim delays in place of 1 ps | 11444 | 2893 |
| adc_bridge on ref alone, or on mon alone | 2796 and 2796 over 40 ns, against 1575 with no bridge | 652 and 652, against 38 |

So the cost does not come from the edges that cross the bridge. A ring of five kit inverters showed the same with one d_inverter and no bridge at all (1917 time points accepted and 580 rejected, against 1508 and 0), and `.options trtol=50` did not change it.

## Fix

`.options xtrtol=7` sets the trtol that ngspice uses beside XSPICE instances, so the cycles deck now carries it. Over the same 0.15 µs it took 5959 time points, and its feedback edges lay within 0.04 ps of those of the deck without the monitor. The monitor reads edges of ref and mon that lie at least 5 ns apart, so the coarser step cannot change its count.

The behavioural run (`make loop-behavioural`, every block a bench model) is more sensitive to the step: its cycles_walk_ps was 20.8 ps with trtol at 1 and is 41.6 ps at 7, with the same count of 120. Its figures check the bench only and judge no row, so it was left at 7, the step of the transistor runs.

## The monitor taken out of the run

On the KLU solver, a 0.15 µs copy of the cycles deck at slow took 85.3 s with the monitor and its bridges and 77.8 s without them, the two run side by side, with the same time points. The monitor drives nothing in the loop, so it now runs after the cycles run, in Icarus, on the run's own crossings of vdd / 2 of the buffered reference and mon (`rtl/pll_monitor_replay.sv`). On the saved cycles runs of `.ci/run` on commit edbf450 it gave 120 at tt, slow and fast, the count that d_cosim had given inside the same runs. The cycles run no longer holds an XSPICE instance, so ngspice keeps its own trtol of 7 there, as in the fit runs.
