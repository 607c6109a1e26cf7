# loop: the whole transistor run does not fit its CPU budget

The loop run has 22 CPU-minutes a corner. With every block on transistors (about 560 devices with the kit cells of the detector and the divider, 50 time steps an oscillator cycle) ngspice spends about 1000 s of CPU for each microsecond simulated at tt: the 0.3 us pre-run took 299 s and a 0.2 us open-loop check 208 s (`python3 benches/characterise.py loop` at tt, ngspice rusage in each run's log). The run needs about 4.3 Newton iterations a time point, and the steps are held at 26.7 ps by the maximum step. The plan's estimate of 190 s a microsecond came from a smaller probe. A run from a 1 ns phase error until the tail falls under 5 ps lasts 5.44 us at tt, about 90 CPU-minutes.

Attempts at tt, on the open-loop check run:

| change | result |
|---|---|
| `.options bypass=1` | the ring stops oscillating; rejected, because a run that changes the circuit's answer is no speed-up |
| KLU against the default sparse solver | no measurable gain |
| the distribution's ngspice build against the installed one | the same speed |
| 35 and 25 steps an oscillator cycle instead of 50 (0.11 us check run, from the same start) | 81 and 86 s against 104 s, but the second feedback edge moved by 117 and 325 ps; rejected |

The device count cannot come down by a factor of four without dropping blocks. The specification allows two runs in place of one where the whole run would take over 30 minutes a corner, and the loop bench now does that: the settling run keeps bias, detector, pump and filter on transistors and puts a behavioural oscillator and divider in place of the V2I, ring, output buffer and MMD (`benches/models/oscillator_beh.sp`, a straight line through the two pre-runs' points at that corner), and ten reference cycles run on transistors alone, started from the settled filter state.

With the two runs, the bench took 986 CPU-seconds at tt with the machine lightly loaded (`make lock`), and 1286, 1193 and 1424 s at tt, slow and fast in `make test`, where signoff runs the three corners at once. The fast corner was then over its 1320 s.

The bench now runs two fit runs of the whole core (0.12 µs each, in parallel), a settling run of up to 12 µs with the model oscillator, and 32 transistor cycles with an 80 ns lead-in. It prints the CPU of each part. The fit runs also place the transistor cycles' first compared edge, so the open-loop check run before the cycles is gone. Figures in CPU-seconds, each corner run alone through `make lock CORNER=...` with other simulations sharing the machine:

| corner | probes | fit runs | settling run | transistor cycles | whole bench |
|---|---|---|---|---|---|
| tt | 32 | 89 | 292 (12 µs, unsettled) | 532 | 945 |
| slow | 40 | 95 | 237 (12 µs, unsettled) | 365 | 737 |
| fast | 37 | 98 | 236 (settled, stopped at 9.96 µs) | 566 | 936 |

The whole core cost about 390 s a microsecond at tt in these runs (532 s for the 1.37 µs of the cycles run), against the 1000 s first measured with more simulations sharing the machine. The figures grow with the load: the same bench took 1.3 to 1.45 times as long in `make test` as alone. At that ratio the worst corner here (945 s) comes to about 1370 s, inside the 30 minutes (1800 s) a corner.

The bench now also finds the operating point of every preset code (for the logic's start code), keeps the V2I on transistors in the settling run, and runs the logic's monitor in Icarus beside the transistor cycles, which are two reference cycles longer so that the monitor's count comes out. The three corners were run at once, beside other simulations on the machine (`make lock CORNER=tt`, and the bench through `signoff sim` at slow and at fast):

| corner | probes | fit runs | settling run | transistor cycles | whole bench |
|---|---|---|---|---|---|
| tt | 53 | 168 | 435 (settled at 7.40 µs, stopped at 9.96 µs) | 917 | 1572 |
| slow | 50 | 157 | 433 (settled at 8.88 µs, stopped at 10.96 µs) | 840 | 1480 |
| fast | 77 | 194 | 461 (settled at 7.08 µs, stopped at 9.96 µs) | 998 | 1729 |

Every corner is within the 30 CPU-minutes (1800 s), fast by 71 s. The cycles run took 1.7 to 2.3 times its earlier figures, and the fit runs, which did not change, 1.7 to 2.0 times theirs, so most of the rise is the load on the machine. Before trtol was put back to 7 beside the monitor, the cycles run did not finish within the bench's time-out (see the loop note on the monitor's time step).

Run again on the same bench after the preset's release gate was resized (`make lock CORNER=tt`, and the bench through `signoff sim` at slow and fast, the three at once, with the logic's sweep in Icarus beside them), it took 1339, 1274 and 1504 CPU-seconds at tt, slow and fast, of which the transistor cycles took 782, 725 and 875 s.

In `.ci/run` on a clean clone, where signoff runs every bench of the configuration at once on eight cores (129 CPU-minutes for the whole of CI, 36 minutes of wall time), the bench took 1629, 1548 and 1806 CPU-seconds at tt, slow and fast. The transistor cycles took 919, 840 and 1011 s, and the fit runs 220, 216 and 253 s against 137 to 158 s with the three corners alone. fast is 6 s over its 30 CPU-minutes there, so the item stays open. The transistor cycles are the part to shorten. Their first 80 ns hold the divider's release and its first feedback edge, so they cannot simply be cut, and nothing was changed for this.

In the first `.ci/run` on a clean clone after the model and pump benches joined the configuration (commit 07f169f, 36 minutes of wall time and 173 CPU-minutes for the whole of CI), signoff started the loop bench after the shorter benches, so that it ran beside fewer of them. It took 1044, 991 and 1139 CPU-seconds at tt, slow and fast, of which the transistor cycles took 545, 500 and 600 s. Every corner is within its 30 CPU-minutes there. Nothing in the bench was changed for this; the figure follows the load that it shares the machine with.
