# logic: release from the preset code nearest the lock point

The band search leaves the lock point anywhere within half a band step of code 8, up to about 200 mV away, and the loop then needs most of the 12 µs settling limit (see the loop note on the settling time). The sequencer now searches the preset codes of the kept band and releases the loop from the code whose count lies nearest the target. The search itself is described with the logic. Here we record the window length of its last two counts and what failed on the way.

## Window of the last two counts

Both counts can be one off, so the farther of two codes is kept when the lock point lies within one count of their midpoint. One count of a 32-cycle window is 1/(4N) of the frequency, about a code at N = 16, so we tried 32, 64 and 128 cycles. The nine cold starts of the bench happen to put their lock points near a code and gave the same codes at 32 and 64 cycles, so we moved every band's frequency in 20 steps of 0.43 % (about a quarter of a code) at each corner and N = 16, 23 and 30, 180 cold starts per length.

| last two windows | runs not on the nearest code | beyond 30 mV | of them with a code within 30 mV | worst start error | longest cold start |
|---|---|---|---|---|---|
| 32 cycles | 25 of 180 | 12 | 11 | 44.1 mV (slow, N = 16) | 21.46 µs |
| 64 cycles | 13 of 180 | 5 | 4 | 34.0 mV (slow, N = 30) | 24.02 µs |
| 128 cycles | 8 of 180 | 3 | 2 | 34.0 mV (slow, N = 30) | 29.14 µs |

Run: `python3 benches/logic.py --sweep`, with LEVEL_COUNT_CYCLES at 32, 64 and 128 in the package (model, block models fitted at each corner, parameter files as committed).

We kept 64 cycles. 128 cycles leaves no margin on the 30 µs cold start, and 32 cycles misses 30 mV more than twice as often. Each of the four misses at 64 cycles that a code could have avoided is at slow, where the committed preset levels lie up to 64 mV apart, and in each the counts of the two codes either side add up to within 0.5 of a tie. The fifth has no code within 30 mV (the nearest lies 30.2 mV away).

In the bench's nine cold starts (`signoff sim signoff/empress.toml logic`, model) the start errors are -11.9, 1.2 and -10.9 mV at tt, 19.7, 18.0 and 31.3 mV at slow, and 20.5, -14.2 and -6.0 mV at fast, for N = 16, 23 and 30. At slow and N = 30 the lock point lies 27.5 mV above code 8 and 31.3 mV below code 9, and their 64-cycle counts add up to within 0.21 of a tie, so no window that fits the cold start can tell them apart. The bench accepts the farther code only in that case, where the two counts add up to within two of a tie. The cold starts take 19.42 to 24.02 µs.

## On the remade parameter files

With the parameter files remade after the pump's reference, the preset levels and the release gate were repaired, the same sweep (`python3 benches/logic.py --sweep`, model, 563 CPU-seconds) gives failures = 0 and three of 180 cold starts beyond 30 mV, each where the two codes' counts add up to within 1.21 counts of a tie:

| corner, N | worst start error | beyond 30 mV |
|---|---|---|
| tt, 16 / 23 / 30 | -37.7 / -25.1 / +28.0 mV | 2 / 0 / 0 |
| slow, 16 / 23 / 30 | -24.6 / -27.9 / +28.5 mV | 0 / 0 / 0 |
| fast, 16 / 23 / 30 | -26.2 / -27.9 / +31.1 mV | 0 / 0 / 1 |

Every cold start locks within 22.70 µs. The worst, -37.7 mV at tt and N = 16, released from code 8 with code 9 12.2 mV away. A start that far from the lock point is near the one that did not settle within 12 µs in the loop bench (see the loop note on the settling time), so the start error stays open.

## Failures on the way

- The directed bench (`make rtl-check`) expected the search to visit plev 1 whenever band 0 counted above 4N, as the end-band recount did. With the idealised oscillator 40 % fast, band 0's lock point lies at code 5, so the code search never reaches plev 1. The check now asks for a release below plev 8 within half a code and one count of the lock point.
- The relock case waited 20 µs after the slip for lock again. A relock now takes 21.5 µs, so the case failed. It now waits 30 µs, the cold-start limit.
- The railed case looked for the timeout's cal_error 60 µs after enable, which the later release moved to about 61 µs. It now looks at 70 µs.
- Icarus 13 refuses a conditional of two enum values assigned to an enum without a cast (`first_step`).
- In the 128-cycle sweep one cold start (tt, N = 16, bands 1.7 % slow) declared lock after only 12 cycles with the feedback within 2 ns, where the bench asks for 16. We did not follow it further, because that length was not kept. The lock detector and its rules are unchanged.
