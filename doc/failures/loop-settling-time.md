# loop: the settling run does not settle within 12 µs at tt and slow

The settling run starts from the preset at code 8, where the band search leaves vctrl, with the feedback 1 ns late. It ends once the mean offset of each ten reference cycles has stayed within 2 ps of the ten before for 2 µs, and it fails at 12 µs. At fast it settled at 6.96 µs. At tt and slow it had not settled at 12 µs, so neither corner has a static figure.

| corner | code 8's level, lock point | at 12 µs |
|---|---|---|
| tt | 851 mV, 958 mV | quiet since 11.08 µs, 0.88 µs of the 2 µs held; last ten cycles 8.4 ps, 0.8 ps from the ten before |
| slow | 1097 mV, 1119 mV | quiet since 11.16 µs, 0.80 µs held; last ten cycles 43.1 ps, 0.8 ps from the ten before |
| fast | 729 mV, 821 mV | settled at 6.96 µs, run ended at 9.96 µs |

Runs: `make lock CORNER=tt`, `make lock CORNER=slow`, `make lock CORNER=fast` (bias, detector, pump and filter on transistors, oscillator and divider fitted at that corner).

Two things set the time.

- A step of frequency leaves a tail with the filter's zero, R·C1 = 1.7 µs at tt. The linear model (model/loop.py with tt's measured pump current of 143 µA and Kvco/f of 0.343 /V) puts the start of the quiet stretch at 10.9 µs from 108 mV below the lock point, at 9.0 µs from 30 mV, and at 5.2 µs from the lock point with the 1 ns error alone. A start 108 mV away cannot end before 12.9 µs with any circuit that follows the linear loop.
- Releasing the preset kicks vctrl by +270 mV at tt and +350 mV at slow for a few nanoseconds, and leaves the filter about 50 mV high (see the lpf note on the preset release). At slow this, and not the 21 mV between the level and the lock point, sets the tail: the offset peaks at 950 ps and is still 45 ps at 11 µs.

Attempts at tt:

| change | result |
|---|---|
| preset released at 10 ns, 67 ns before the detector's enable, boost low | quiet from about 10.6 µs, not settled at 12 µs |
| boost high through the preset and the first 32-cycle window, as the sequencer would drive it | boost's fall at 1.28 µs took vctrl from 959 to 922 mV and the offset to 10.7 ns; 25 ps at 9.6 µs, and the run was stopped |
| preset and detector's enable released together, 5 ns ahead of the first compared edge, boost low | quiet since 11.08 µs, 0.88 µs held at 12 µs |

The third is the bench as it stands. With boost and preset both high, the operating point first came out with vcp at -18 V, a false point of the filter's xhigh_po bodies. The loop decks now find it by gmin stepping (`.option noopiter`), as the lpf benches do.

What would shorten the run lies in the lpf (a preset release that leaves the filter's charge alone, and a boost that can fall without a step) and in the plan (a start nearer the lock point, or a shorter R·C1).

## The logic's part

The sequencer now searches the preset codes of the kept band and releases the loop from the code nearest the lock point, no longer from code 8 (see the logic note on the preset code search). In the logic bench's nine cold starts (`signoff sim signoff/empress.toml logic`, model) the released code lies 1.2 to 11.9 mV from the model's lock vctrl at tt, 18.0 to 31.3 mV at slow and 6.0 to 20.5 mV at fast, for N = 16, 23 and 30. At tt and N = 30 that is 10.9 mV against the 106 mV of code 8. Over 180 cold starts with every band's frequency moved (`python3 benches/logic.py --sweep`, model) the worst is 34.0 mV, and the cold start takes at most 24.02 µs. The loop bench still starts its settling run from code 8, so it must take the code that this search keeps before its runs show the gain, and the kick at the preset's release stays with the lpf.
