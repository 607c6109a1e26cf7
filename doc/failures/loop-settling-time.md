# loop: settling time against the 12 µs limit

The settling run starts from the preset at a code, with the feedback 1 ns late. It ends once the mean offset of each ten reference cycles has stayed within 2 ps of the ten before for 2 µs, and it fails at 12 µs. Started from code 8, where the band search leaves vctrl, it had not settled at 12 µs at tt and slow. It now starts from the code that the logic's preset code search keeps, and it settles at every corner.

## From the logic's start code

The bench emulates the logic's search from its own measurements. Each code's level is the operating point of the core with the preset driver at that code, its frequency is read from the fit line through the two fit runs, and the monitor's counts of 32 and 64 cycles are taken as that frequency's mean count rounded to a whole number. The V2I stays on transistors in the settling run, with its itail into a copy of the ring's tail mirror, so that the pump's reference follows vctrl as it does in the core.

| corner | start code, its level, lock point | start error | settled at | lock wander, phase error |
|---|---|---|---|---|
| tt | 10, 948.2 mV, 957.9 mV | -9.7 mV | 7.40 µs | 1.46 ps, 1.17 ps |
| slow | 5, 663.9 mV, 659.3 mV | 4.6 mV | 8.88 µs | 0.94 ps, 17.22 ps |
| fast | 7, 837.3 mV, 821.0 mV | 16.3 mV | 7.08 µs | 2.09 ps, 2.45 ps |

Runs: `make lock CORNER=tt`, and `signoff sim signoff/empress.toml loop` at slow and at fast (schematic; bias, detector, pump, filter and V2I on transistors, ring, output buffer and divider as the oscillator model fitted at that corner). At fast the nearest other code (6) lies 36.0 mV below the lock point. The slow corner settles last although it starts nearest, because its filter zero is the slowest (R·C1 = 2.14 µs, against 1.68 µs at tt and 1.28 µs at fast, from the fitted filter values).

## Neighbouring codes

`make lock-shift` runs the same bench at tt from the codes either side of the one kept. Neither settled within 12 µs:

| start code, its level | start error | at 12 µs |
|---|---|---|
| 9, 898.3 mV | -59.6 mV | quiet since 10.14 µs, 1.76 µs of the 2 µs held; last ten cycles 1.47 ps |
| 11, 998.1 mV | +40.2 mV | quiet since 10.64 µs, 1.32 µs held; last ten cycles -0.21 ps |

The logic's search can leave the start up to half a code step and one count from the lock point, about 38 mV at tt and N = 30. The start 40 mV above missed by 0.68 µs, so a start near that bound is likely to miss 12 µs as well. The three corners above started 4.6 to 16.3 mV away.

## From code 8

| corner | code 8's level, lock point | at 12 µs |
|---|---|---|
| tt | 848 mV, 958 mV | quiet since 10.76 µs, 1.28 µs of the 2 µs held; last ten cycles 8.4 ps, 0.5 ps from the ten before |
| slow | 806 mV, 659 mV | not quiet; last ten cycles -6.0 ps, 7.6 ps from the ten before |
| fast | 890 mV, 821 mV | settled at 7.76 µs (lock wander 1.84 ps, phase error 0.97 ps), run ended at 9.96 µs |

Runs: `make lock CORNER=tt`, `make lock CORNER=slow`, `make lock CORNER=fast` with the tap string and the lpf's release switches (bias, detector, pump and filter on transistors, V2I, oscillator and divider fitted at that corner). With the code-current preset and the driver directly on vctrl, the same runs gave 851 and 958 mV at tt, quiet since 11.08 µs with 0.88 µs held; 1097 and 1119 mV at slow, quiet since 11.16 µs with 0.80 µs held and 43.1 ps in the last ten cycles; and 729 and 821 mV at fast, settled at 6.96 µs.

Two things set the time.

- A step of frequency leaves a tail with the filter's zero, R·C1 = 1.7 µs at tt. The linear model (model/loop.py with tt's measured pump current of 143 µA and Kvco/f of 0.343 /V) puts the start of the quiet stretch at 10.9 µs from 108 mV below the lock point, at 9.0 µs from 30 mV, and at 5.2 µs from the lock point with the 1 ns error alone. A start 108 mV away cannot end before 12.9 µs with any circuit that follows the linear loop.
- Releasing the preset kicked vctrl by +270 mV at tt and +350 mV at slow for a few nanoseconds, and left the filter about 50 mV high. With the code-current preset at slow this, and not the 21 mV between the level and the lock point, set the tail: the offset peaked at 950 ps and was still 45 ps at 11 µs. The lpf now lets go through its own release switches (see the lpf note on the preset release). In the runs above vctrl dips by 10, 14 and 15 mV at tt, slow and fast when the preset falls, and at tt it is back within 1 mV about 20 ns later. With the tap string the start at slow lies 147 mV above the lock point, so the first bullet now sets the time at both tt and slow.

Attempts at tt:

| change | result |
|---|---|
| preset released at 10 ns, 67 ns before the detector's enable, boost low | quiet from about 10.6 µs, not settled at 12 µs |
| boost high through the preset and the first 32-cycle window, as the sequencer would drive it | boost's fall at 1.28 µs took vctrl from 959 to 922 mV and the offset to 10.7 ns; 25 ps at 9.6 µs, and the run was stopped |
| preset and detector's enable released together, 5 ns ahead of the first compared edge, boost low | quiet since 11.08 µs, 0.88 µs held at 12 µs |
| as the third, with the tap string and the lpf's release switches | quiet since 10.76 µs, 1.28 µs held at 12 µs |
| as the fourth, from the code that the logic's search keeps (code 10, 9.7 mV below the lock point), with the V2I on transistors | settled at 7.40 µs |

The fifth is the bench as it stands. With boost and preset both high, the operating point first came out with vcp at -18 V, a false point of the filter's xhigh_po bodies. The loop decks now find it by gmin stepping (`.option noopiter`), as the lpf benches do.

The start nearer the lock point is what shortened the run. A boost that can fall without a step is still missing in the lpf (see the lpf note on boost's fall).

## The logic's part

The sequencer now searches the preset codes of the kept band and releases the loop from the code nearest the lock point, no longer from code 8 (see the logic note on the preset code search). In the logic bench's nine cold starts (`signoff sim signoff/empress.toml logic`, model, on the parameter files made after the pump's reference and the preset levels were repaired) the released code lies 5.4 to 14.4 mV from the model's lock vctrl at tt, 2.7 to 13.3 mV at slow and 8.3 to 20.0 mV at fast, for N = 16, 23 and 30. Over 180 cold starts with every band's frequency moved (`python3 benches/logic.py --sweep`, model, on the earlier parameter files) the worst was 34.0 mV, and the cold start took at most 24.02 µs. The loop bench now starts from the code that this search keeps, as in the table at the top.
