# Loop: the settling run's offsets on a grid of about 2.5 ps

In the settling run at tt on the extracted ring, the phase offsets took one of two values about 2.5 ps apart from one cycle to the next while the true offset lay between them (see the note on the settling run at tt on the extracted ring). A ten-cycle mean then moves by up to 0.5 ps on the grid alone, and rounding the linear loop's own tail onto that grid moved its last loud edge from 7.96 to 10.24 µs, so the settling rule's 2 ps could miss on the grid alone.

## Cause

Short runs of the settling deck were made at tt with the oscillator fitted to the extracted ring (band 13, lock at 984.70 mV, the same fit runs as the loop bench), started at the lock point with the detector enabled and run for 1.5 µs, 37 compared edges. The reference edge's latency, from its source edge's start to the buffered crossing at vdd / 2, must be the same in every cycle. With the bench's options it was 201.8 to 202.0 ps in most cycles and 204.3 to 204.4 ps in two of them, 13 cycles apart, and the offset jumped by 2.4 ps in just those cycles.

Both kinds of cycle had time points at the four corners of the source's edges, so no breakpoint was lost. They differed in the step that ngspice took from the ramp's start: 20 ps after a run of 1 ns steps, 13 ps after a shorter one. ngspice's default chgtol of 10 fC is more than the reference buffer's inner nodes hold, so the truncation error barely limited the step there: the source's ramp and the buffer's first stage were crossed in steps of 20 to 60 ps (13 to 53 ps in the two late cycles). The buffered edge's time then depended on where those steps fell. This is an error of the integration, not of the crossing's interpolation: a cubic through the four samples about each crossing moved the reference edges by at most 0.015 ps in the same run. The feedback edge is the behavioural divider's 50 ps ramp, whose crossing fell 25 ps after the divider's output event at every edge, to 0.0001 ps.

The pump bench had lost breakpoints of the pulse source at some delays (see the pump note on the pulse reference). That did not happen in these runs, but the settling run now lists its reference's corners as the pump bench does.

## Fix

The same 1.5 µs run was repeated with tighter tolerances, with the pulse reference except in the last row, and the offsets compared edge by edge with the run at 0.01 fC:

| options | latency spread | largest offset difference from the 0.01 fC run | Newton iterations |
|---|---|---|---|
| the bench's (chgtol 10 fC, trtol 1, which the XSPICE oscillator sets) | 3.30 ps | 3.55 ps | 33,026 |
| chgtol 1 fC | 0.78 ps | 0.79 ps | 54,805 |
| chgtol 0.3 fC | 0.16 ps | 0.22 ps | 67,035 |
| chgtol 0.1 fC | 0.063 ps | 0.097 ps | 81,283 |
| chgtol 0.01 fC | 0.034 ps | | 118,949 |
| chgtol 0.1 fC, trtol 7 | 1.32 ps | 3.00 ps | 39,038 |
| chgtol 0.01 fC, trtol 7 | 1.94 ps | 1.44 ps | 49,641 |
| chgtol 10 fC, time step held to 5 ps from 145 to 265 ps after each source edge | 0.003 ps | 0.46 ps | 44,371 |

The settling run and its check run now have chgtol 0.1 fC, with trtol at 1, and a reference source that lists the corners of every edge. A step held short about the edge alone makes the reference edge the same in every cycle, but leaves the pump's charge each cycle as coarse as before, and the offsets 0.46 ps from the finer run. At 0.1 fC the run takes 2.5 times the Newton iterations of the old options.

The transistor cycles run the whole core, where the same charge tolerance would slow every node of the ring and divider as well. Eight cycles from the lock point (scratch runs of the cycles deck at tt) gave:

| options | reference latency spread | feedback delay spread | Newton iterations |
|---|---|---|---|
| the bench's (pulse reference, trtol 7, step held at 26.7 ps by the maximum) | 0.59 ps | 2.07 ps (after the clock edge) | 88,803 |
| time step held to 5 ps from 100 to 350 ps after each source edge | 0.084 ps | 1.48 ps (after the ring's crossing) | 96,844 |
| time step held to 5 ps from 400 ps before to 350 ps after each source edge | 0.005 ps | 0.078 ps (after the ring's crossing) | 112,528 |

The feedback edge comes about 520 ps after the ring's crossing that the output buffer and divider carry to it, so the step must be short over the divider's last stages and not only at the edge itself. The fit runs and the cycles run now list points of the reference 5 ps apart from 400 ps before each rising edge's start to 350 ps after it, which costs 27 % more Newton iterations. The ring ran about 40 ppm faster in the run with the listed points than in the one without, at the same vctrl, so the fit runs carry the same points and their frequency window is now 40 ns, a whole reference cycle, instead of 60 ns.

## Whole runs at tt

Both settling runs below start from the same fit runs at tt on the extracted ring (band 13, code 11 at 998.1 mV, 13.4 mV above the lock point) and ran on this machine beside other simulations, so their CPU seconds are read from each run's wall time at one full core.

| run | reference latency spread | settled | last loud edge | settling run's CPU |
|---|---|---|---|---|
| old bench (commit a57d2bd), boost low throughout | 8.36 ps over 300 edges, 3.58 ps over the last 100 | no, at the 12 µs limit | 10.00 µs | 822 s for 12.08 µs |
| this bench (commit 10c5169, `signoff sim signoff/empress.toml loop --corner tt`) | 0.109 ps over 225 edges, 0.089 ps over the last 100 | at 6.36 µs, stopped at 8.96 µs | 6.32 µs | 1656 s for 9.2 µs, the two check runs included |

The second run follows the logic's boost (see the loop note on boost ending before the release), so its path differs from the first. Its feedback delay after the divider's event had no spread to 0.00001 ps, so settle_resolution_ps is the reference's spread, 0.109 ps. Per microsecond simulated, the settling run costs 2.5 times what it did.

signoff stopped that bench at its 60-minute limit during the transistor cycles. They were run alone by the bench's cycles code from the same settled state and fit runs, and gave cycles_resolution_ps 0.081 (0.075 ps of it the feedback's delay) with cycles_walk_ps 18.5, in 321,027 Newton iterations and 1782 s.

## Resolution figure

A cubic against the linear crossing was tried as the resolution figure and rejected, because it read 0.015 ps on a run whose offsets were 3.5 ps off. The bench prints settle_resolution_ps and cycles_resolution_ps instead: the spread over the judged edges of the reference's latency after its source edge, plus the spread of the feedback's delay after the edge that clocks it (the divider model's output event in the settling run, listed by ngspice's eprint, and the ring's crossing in the cycles run). Both delays are fixed by the circuit, so what the simulation adds to either edge shows in its spread. The figure does not see an error that is the same in every cycle, nor an error of the pump's charge, which moves the loop's path. For the settling run, the comparison with the 0.01 fC run above bounds them from a locked start. For the cycles run, what is the same in every cycle cancels in cycles_walk_ps, which starts the model from the first offset.

## The bench models

`make loop-behavioural` (commit 10c5169, every block a bench model) settled at 9.32 µs, where it had not settled within 12 µs before, but printed settle_resolution_ps 25.2 and cycles_resolution_ps 2.49, and no correction_sign. In its settling run nothing shortens the step at the feedback's ramp, and at some edges the next time point after the divider's event came 100 ps later, past the ramp's end, so the crossing fell 50 ps after the event instead of 25. In its cycles run the detector and divider models read their inputs through adc_bridges, which sample at the time points, so their edges fall on the listed points 5 ps apart and the offsets move in steps of 5 ps. The kicks then follow the offsets by 1.47e-05 ± 6.18e-05, and the sign is left out. That run judges no row, and the models were not changed.

## Listed points in place of the charge tolerance

chgtol 0.1 fC made the settling run cost 2.5 times as much a microsecond, and with the 5 ps points of the cycles run the loop bench took 2633, 2295 and 2984 CPU-seconds at tt, slow and fast (probes 51, fit runs 321, settling run 871 and cycles 1389 at tt; `signoff sim signoff/empress.toml loop --corner X` on the extracted ring, every lock row met), against 30 CPU-minutes a corner. Scratch copies of the settling deck at tt, 3 µs from the release, with the pulse-free PWL reference:

| options | reference latency spread | Newton iterations |
|---|---|---|
| the default (chgtol 10 fC) | 3.5 ps | 63k |
| chgtol 1 fC | 0.40 ps | 105k |
| chgtol 0.1 fC | 0.22 ps | 158k |
| default chgtol, points 10 ps apart from each rising edge's start to 400 ps after it | 0.055 ps | 96k |

From a locked start, against the run at chgtol 0.01 fC, the listed points moved the offsets from edge to edge within about 0.03 ps, with a smooth shift of -0.2 ps that the settling rule, which compares ten-cycle means, does not see; 51.6k Newton iterations against 81k at chgtol 0.1 fC. The settling run now has those points and the default charge tolerance.

Scratch copies of the cycles deck at tt, 0.3 µs: no listed points 51k Newton iterations, points 5 ps apart 64k, points 10 ps apart over a span from 200 ps before to 400 ps after 56k. A longest step of 40 ps instead of 26.7 ps saved only 14 %, and gear integration took more. The fit and cycles runs now list points 10 ps apart over the same span as before.

The three corners at once on this machine, beside other simulations (commit of this note, before the KLU solver):

| corner | probes | fit runs | settling run | cycles | whole bench | settle_resolution_ps | cycles_resolution_ps |
|---|---|---|---|---|---|---|---|
| tt | 100 | 339 | 566 | 955 | 1960 | 0.092 | 0.141 |
| slow | 106 | 321 | 464 | 944 | 1835 | 0.036 | 1.073 |
| fast | 137 | 322 | 505 | 1059 | 2023 | 0.045 | 0.094 |

Every row of the loop bench was met at the three corners. At slow the cycles run's resolution is 1.07 ps, the spread of the feedback's delay after the ring's crossing with points 10 ps apart, against the 30 ps of loop_walk; the settling run, which carries the 2 ps rule, resolves to under 0.1 ps at every corner. The bench was still over its 30 CPU-minutes, and most of each transistor run was the devices' evaluation (643 of 944 s in the cycles run at slow), with 200 s in the factoring and solving of the matrix. ngspice's KLU solver in place of Sparse 1.3 took a 0.15 µs copy of that cycles deck from 88 to 68 s, with every edge within 0.000001 ps and vctrl within 5 pV, so every run of the loop, pump and parameter scripts now uses KLU (ngspice 45 has no noise analysis with it, so the jitter budget's noise runs keep Sparse). The figures with KLU are the README's CI run.

## The resolution as a row

settle_resolution_ps is judged by the project row settle_resolution (at most 0.1 ps, so that a ten-cycle mean is resolved well inside the settling rule's 2 ps) and cycles_resolution_ps by cycles_resolution (at most 3 ps, a tenth of loop_walk's 30 ps). Attempts at the settling run's 0.1 ps:

| attempt | settling run's timing | settle_resolution_ps at tt / slow / fast | run |
|---|---|---|---|
| 1 | chgtol 0.1 fC, listed reference corners | 0.109 at tt | `signoff sim signoff/empress.toml loop --corner tt`, commit 10c5169 |
| 2 | points 10 ps apart from each rising edge to 400 ps after it, read every 1 µs | 0.084 / 0.102 / 0.049 | `.ci/run`, commit edbf450 |
| 3 | the same points, read every 0.25 µs | 0.083 / 0.043 / 0.184 | `.ci/run`, commits 44cda31 and b841635 |

Between the second and the third only the reading of the run changed: the run is paused and resumed four times as often, and the fast run's spread grew from 0.049 to 0.184 ps. Why the pauses move the reference's latency was not run apart. The row is missed at fast and stands in `signoff/pending`. cycles_resolution is met at the three corners (0.141, 1.084 and 0.129 ps in the same runs).
