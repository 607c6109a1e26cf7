# cp gain bench: start at fast_hot

In the run of `make crossings` on the circuits of commit 07f169f, the gain bench at fast_hot (bands 0, 8 and 15) printed no figures, and the three gain rows were unmeasured. ngspice stopped band 0's probe transient, the first transient of the deck, with "Timestep too small; time = 1e-13, timestep = 5e-23", and its repeat with gmin stepping stopped the same way. Band 8's gain transient and its repeat stopped at 72 and 224 ps. The run on the earlier circuits, before the V2I's tail path was scaled to ten units, completed.

## Cause

The deck was at fault, not the circuit. The filter copies that give R at 1 MHz hang on three holding inductors of 1 MH (lhold1, lfix1, lfix2) and a 1 F coupling capacitor, and these stay in every later analysis. At a step of 0.1 ps a 1 MH inductor stamps 2L/h = 2e19 Ω into its branch equation, against device conductances near 1 mS, and the 1 F capacitor stamps 2e13 S. We take these to be why Newton fails as the step is cut in the first steps after the ring's .ic kick. The earlier circuits ran the same deck at fast_hot, so the ten-unit tail path only moved the start onto steps that short.

Scratch copies of the signoff deck at fast_hot, run in ngspice with band 0 at icp 4, showed where the fault lies:

| change to the deck | first transient |
|---|---|
| none, with an op or ac analysis before the transient | stops at 0.1 ps |
| none, with the transient as the deck's first analysis | runs, the ring starts |
| no .ic on p0 and n0 | runs |
| .ic of 1.41 and 1.21 V in place of 1.61 and 1.11 V | runs |
| the three inductors 1 µH before the transient | runs |
| the coupling capacitor 1 pF before the transient | runs, but band 15's gain transient stops at 0.3 ps in the whole deck |
| the inductors replaced by 1 GΩ resistors | runs |

The circuit runs the same transient when nothing stiff is left in the matrix, so the V2I, ring and pump are not at fault.

## Fix

Once R has been read, the deck sets the three inductors to 1 µH. No later analysis needs them: the operating points see them as shorts at either value, and the transients measure the ring, which does not connect to the filter copies. The ac analysis that measures R runs before the change and is unchanged.

| run | result |
|---|---|
| `make crossings`, fast_hot, deck as it was | no figures: time step too small at 0.1 ps |
| `signoff sim benches/crossings.toml gain --corner fast_hot`, deck as it was | the same stop at the same time |
| `make build/crossings/cp-gain-fast_hot.verdict`, mended deck | every row met: ratio 0.702 to 0.774, icp_low_min_ua 127.6 |
| `signoff sim signoff/empress.toml gain --corner X` at tt, slow and fast, mended deck | ratio 0.958 to 1.022, 0.761 to 0.898 and 1.056 to 1.121, icp_low_min_ua 95.5, 84.3 and 117.8 |
| the deck as it was at tt, through a scratch configuration with the same band mask | ratio 0.958 to 1.023, icp_low_min_ua 95.5 |

Slow and fast give the figures of the earlier runs on the scaled tail path to their last printed digit. At tt ratio_max reads 1.0221 against 1.0230, because kvco_b08 moved from 0.3653 to 0.3650 /V (-0.08 %). The filter copies' nodes stay at 0.85 V through a transient with either inductor value, and the ring's frequency at a fixed step agrees to 5e-7 between the two. The shift comes from the time points, which every element's truncation error sets and from which the deck takes its own step, and it shows the bench's resolution on Kvco/f, about 0.1 %.
