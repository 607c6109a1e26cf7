# CI time of the pump bench

The pump bench runs 23 times in CI: at tt, slow and fast, and for the 20 mismatch samples of phase_error_mismatch at tt. Each run takes the logic's cold start in Icarus, two ring runs for the gain at 0.5 V, a pump run, the hold run (the filter's operating point with vcp tied to the lock level), a check run (feedback edges with the detector off) and the closed run, which is read in pieces until the settling rule holds. In the clean-clone CI run of commit 44cda31 the 23 runs took 2198 CPU-seconds, 1811 of them in the hold, check and closed runs. The budget needs 1300 or less in this machine's fast phase.

This was not reached. Every change that shortened a closed run or thinned its time points also moved a figure by more than it may move (1 ps of phase_error_ps at a nominal corner, 2 ps for a sample, 1 dB of spur_dbc), and so was not kept. Sample 8 shows how little it takes: its ten-cycle means stay within 2 ps of each other only just, so a path moved by 0.3 ps settles half a microsecond later, and its spur near -76 dBc moves with the drift left at the stop.

## Where the closed run's time points go

The closed deck of the CI run at tt (commit 44cda31) was run again in batch to the same end, 1.424 µs, with ngspice's rusage: 35,213 Newton iterations and 9,473 time points, 2,315 of them rejected, in 56 s, of which 39 s were spent evaluating the devices. The accepted points fall in each 40 ns reference cycle as follows:

| part of the cycle, from the buffered reference edge | accepted points | what switches |
|---|---|---|
| 0.3 ns before it | 14 | the source's ramp and the reference buffer |
| the 3 ns after it | 135 | the detector's flip-flops and reset, the pump's pulses and their recovery |
| the feedback's fall, 2.5 ns after its rise | 25 | the feedback-side flip-flops, clocked low (the divider model's pulse lasts one oscillator period) |
| the reference's fall, 20 ns after its rise | 34 | the reference buffer and the reference-side flip-flops |
| the other 33 ns | 15 | the filter's slow tail, in steps of up to 4 ns |

About 200 points a cycle are accepted, and the detector and pump need most of them. Their spacing follows the charge tolerance, since the static offset rests on the pump's net charge each cycle (0.1 fC a picosecond).

The settling rule needs 20 cycles and its hold after the compared edge. The nominal run at tt stopped at that shortest length. The samples ran 1.36 to 1.80 µs (mean 1.64 µs) against a shortest length of 1.32 to 1.44 µs, and the reads every 0.2 µs after the first one added up to five cycles beyond the edge at which the rule held.

## Changes kept

- The check run ends at 55 ns instead of 65 ns, since the compared feedback edge comes near 41.4 ns at every corner. Its data up to there, and so the compared edge and the reference's latency, are as before.
- The closed run prints its Newton iterations and time points (closed_iterations, closed_timepoints), so that the runs can be compared on counts.

## Stopping at the first edge where the rule holds, tried and not kept

Each piece of the closed run ended 3 ns after the edge at which the settling rule could first hold, counted from the offsets read so far, so that the run stopped at the first edge at which the rule held instead of up to five cycles later. A run that settles at its first read judges the same edges as before: at tt (`signoff sim signoff/empress.toml pump --corner tt --samples 0`) phase_error_ps was 7.4873 and spur_dbc -100.603 as before, in 34,046 Newton iterations against 35,216. A run that goes on after its first read is resumed at another time, and ngspice's path after a pause depends on where the pause fell. In the whole bench (`signoff sim signoff/empress.toml pump --samples 20 -j 2`, commit ad13f1c, tt, slow, fast and samples 1 to 16) the closed runs took 5 % fewer iterations, phase_error_ps moved by at most 0.36 ps at the nominal corners and 0.37 ps for samples other than sample 8, and spur_dbc by at most 0.11 dB there. Sample 8's offsets left the old path by 0.2 to 0.35 ps after its first read, it settled only after a 2.16 µs run against 1.64 µs, and it gave -43.31 ps against -44.87 ps and -77.06 against -75.96 dBc.

## Shorter ring runs, tried and not kept

Ring runs of 30 ns, with the frequency taken from 10 ns on instead of 60 ns from 20 ns, take 6,083 Newton iterations against 10,993 at tt. Both runs still drift up by about 0.1 % in frequency, but alike, so the gain moved by at most 0.24 % (d ln f / d vctrl 0.4491 against 0.4502 /V at tt, 0.3778 against 0.3777 at slow, 0.4924 against 0.4928 at fast, from the CI run's ring decks). That small change of the oscillator model's gain still moved each closed run's path. In the whole bench with the stop above (`signoff sim signoff/empress.toml pump --samples 20 -j 2`, commit 478c0cc), phase_error_ps moved by at most 0.51 ps at the nominal corners and 1.66 ps for a sample, but sample 8 settled only after a 2.32 µs run, and its spur_dbc moved from -75.96 to -77.29 dBc. The ring runs were put back to 60 ns.

## Solver settings, tried and not kept

Scratch copies of the CI run's closed decks, from the same start and to the same end, against a run at trtol 1 and chgtol 0.01 fC. A run of sample 5 at trtol 1, chgtol 0.01 fC and reltol 2e-4 agreed with that reference within 0.23 ps at every edge, so the reference is converged.

| trtol, chgtol | iterations at tt | last ten cycles at tt (reference 6.70 ps) | iterations, sample 5 | last ten cycles, sample 5 (reference -27.10 ps) |
|---|---|---|---|---|
| 7, 0.1 fC (the bench's) | 35,213 | 7.50 | 49,049 | -26.16 |
| 7, 0.3 fC | 30,171 | 6.93 | 41,472 | -24.31 |
| 10, 0.1 fC | 29,870 | 7.44 | 41,594 | -23.91 |
| 10, 0.3 fC | 26,920 | 7.65 | 36,486 | -20.99 |
| 7, 1 fC | 25,526 | 9.07 | | |
| 7, 0.1 fC, reltol 2e-3 | 26,071 | 4.61 | 35,053 | -25.60 |
| 3, 1 fC | 35,584 | 6.53 | 47,701 | -26.80 |
| 3, 3 fC | 27,730 | 6.94 | 36,558 | -26.20 |
| 4, 3 fC | 25,406 | 6.11 | 33,763 | -27.40 |
| 3, 10 fC | 20,922 | 6.52 | 27,919 | -25.51 |

The bench's setting is about 1 ps from the reference. trtol 3 with chgtol 3 fC came as close for a fifth fewer iterations, and trtol 3 with the default chgtol for 40 % fewer, but the whole bench with each of them moved figures by more than their tolerance:

- trtol 3, chgtol 3 fC (`signoff sim signoff/empress.toml pump --samples 20 -j 1` on commit 478c0cc with these options, 30 ns ring runs and the stop above, stopped after seven runs): sample 3 gave -77.66 ps against -74.26 ps, and spur_dbc at slow -100.61 against -98.36 dBc.
- trtol 3, default chgtol (`signoff sim signoff/empress.toml pump --corner tt --samples 0` on a working copy with the stop above and 40 ns ring runs): phase_error_ps at tt 4.49 against 7.49, because the check run on the same setting moved the start. The scratch deck of sample 11 gave 143.17 ps against 152.51 ps for the reference.

The spur at tt and slow is near -100 dBc, where the fundamental of vctrl over ten cycles is set by the loop's last drift more than by the pump's ripple. Along the CI run's closed run at slow it moves between -100.0 and -95.7 dBc from one window to the next, so a setting that moves the path moves it by more than 1 dB.

These settings changed nothing: itl4 = 30, abstol = 1e-10 and vntol = 1e-5 (the same iterations to within about 2 %). ngspice reads its tolerances when the transient starts, so an option given between two pieces, to loosen the charge tolerance away from the reference edges, had no effect.

## Other changes tried and not kept

Held start. The hold run went on for 5 ns to give the first reference and feedback edges, the check run kept vcp tied through 1 Ω with the detector on for two cycles, the second 30 ps later, and the mean current into the tie over each cycle gave the offset at which the pump meets the filter's draw. The closed run started there, with the tie let go half a cycle before the first compared edge (`alter rhold = 1e13` between two pieces, which ngspice takes at once). Five of six runs then stopped at the shortest length, but the held cycles miss the closed loop's slow drift. Sample 11 started at 146.6 ps, about 5 ps below where its longer runs settle, and gave 148.07 ps against 152.78 ps:

| run | phase_error_ps, 44cda31 | held start | run_us, held start | iterations, held start (same settings, baseline start) |
|---|---|---|---|---|
| tt | 7.49 | 6.63 | 1.32 | 27,035 (27,636) |
| sample 5 | -25.95 | -26.92 | 1.40 | 27,799 (49,144) |
| sample 8 | -44.87 | -43.41 | 1.24 | 25,741 (33,295) |
| sample 10 | -126.43 | -127.13 | 1.88 | 38,406 (31,341) |
| sample 11 | 152.78 | 148.07 | 1.36 | 30,059 (36,236) |
| sample 20 | -43.05 | -43.99 | 1.40 | 28,857 (30,207) |

These runs were a working copy of the bench with trtol 3, chgtol 3 fC, 30 ns ring runs and the stop at the first edge where the rule holds, run as `python3 benches/pump.py` on the CI run's headers and netlists, and the figures in parentheses come from the same copy without the held start. With the bench's own options and ring runs, the held start gave 149.95 ps for sample 11 and -27.69 ps for sample 5.

Feedback pulse. With the divider model's pulse eight oscillator periods long, its fall meets the reference's fall and the two clusters share their points: 10 % fewer iterations at tt with the same last ten cycles (7.51 ps), but single cycles stepped by up to 3 ps. Six periods saved nothing. The model is shared with the loop bench, and was not changed.

## Result

`signoff sim signoff/empress.toml pump --samples 20 -j 2` on commit 8268e3b (run folder build/final), two runs at a time beside other simulations on the machine, against the clean-clone CI run of commit 44cda31. Every figure is the same to the printed digits, and every row is met as before. The closed runs' iterations and time points equal those of the bench of commit d95f84a with only the counts added, run on the CI run's headers and netlists at tt, slow, fast and samples 1 to 4 (288,405 iterations and 77,595 time points on both). The check runs took 45,464 Newton iterations against 49,579 and 7,475 time points against 8,642 (8 % and 14 % fewer), which is about 0.3 % of the bench's iterations. The CPU seconds are not comparable: the same logic cold starts took 89 CPU-seconds in this run against 74 in the CI run, and the closed runs did the same work.

| run | phase_error_ps, 44cda31 / new | spur_dbc, 44cda31 / new | settled | run_us | closed run's iterations | time points | check run's iterations, 44cda31 / new | CPU-s, 44cda31 CI / new |
|---|---|---|---|---|---|---|---|---|
| tt | 7.487 / 7.487 | -100.60 / -100.60 | 1 | 1.32 | 35,216 | 9,474 | 2,071 / 1,884 | 139 / 85 |
| slow | 18.410 / 18.410 | -98.36 / -98.36 | 1 | 1.88 | 47,860 | 13,162 | 1,708 / 1,532 | 171 / 102 |
| fast | -1.516 / -1.516 | -90.39 / -90.39 | 1 | 1.16 | 32,725 | 8,496 | 3,132 / 2,954 | 103 / 89 |
| sample 1 | -38.482 / -38.482 | -63.26 / -63.26 | 1 | 1.60 | 44,330 | 11,951 | 2,078 / 1,903 | 116 / 104 |
| sample 2 | -79.473 / -79.473 | -59.49 / -59.49 | 1 | 1.36 | 37,349 | 10,077 | 2,027 / 1,848 | 105 / 103 |
| sample 3 | -74.255 / -74.255 | -59.93 / -59.93 | 1 | 1.52 | 42,519 | 11,462 | 2,184 / 1,997 | 104 / 106 |
| sample 4 | 65.361 / 65.361 | -63.50 / -63.50 | 1 | 1.80 | 48,406 | 12,973 | 1,947 / 1,771 | 108 / 109 |
| sample 5 | -25.949 / -25.949 | -62.39 / -62.39 | 1 | 1.80 | 48,970 | 13,291 | 2,069 / 1,878 | 86 / 112 |
| sample 6 | -22.250 / -22.250 | -66.11 / -66.11 | 1 | 1.68 | 45,672 | 12,284 | 2,276 / 2,087 | 73 / 117 |
| sample 7 | -22.234 / -22.234 | -67.91 / -67.91 | 1 | 1.44 | 39,212 | 10,617 | 2,116 / 1,929 | 70 / 131 |
| sample 8 | -44.870 / -44.870 | -75.96 / -75.96 | 1 | 1.64 | 44,224 | 11,962 | 2,045 / 1,857 | 72 / 116 |
| sample 9 | -139.389 / -139.389 | -54.85 / -54.85 | 1 | 1.48 | 41,829 | 11,191 | 2,264 / 2,089 | 69 / 102 |
| sample 10 | -126.433 / -126.433 | -55.27 / -55.27 | 1 | 1.72 | 46,769 | 12,543 | 2,160 / 1,979 | 78 / 99 |
| sample 11 | 152.779 / 152.779 | -55.60 / -55.60 | 1 | 1.76 | 49,038 | 13,097 | 2,191 / 2,022 | 79 / 105 |
| sample 12 | 123.873 / 123.873 | -55.51 / -55.51 | 1 | 1.52 | 42,989 | 11,434 | 2,159 / 1,986 | 71 / 96 |
| sample 13 | -20.976 / -20.976 | -66.76 / -66.76 | 1 | 1.52 | 40,137 | 10,782 | 2,128 / 1,944 | 71 / 96 |
| sample 14 | -107.393 / -107.393 | -58.35 / -58.35 | 1 | 1.76 | 48,651 | 13,122 | 2,133 / 1,961 | 94 / 118 |
| sample 15 | -56.153 / -56.153 | -60.89 / -60.89 | 1 | 1.64 | 44,081 | 11,863 | 2,124 / 1,949 | 88 / 110 |
| sample 16 | 109.484 / 109.484 | -56.60 / -56.60 | 1 | 1.60 | 44,183 | 11,843 | 2,066 / 1,892 | 95 / 97 |
| sample 17 | -52.376 / -52.376 | -60.94 / -60.94 | 1 | 1.76 | 47,252 | 12,710 | 2,363 / 2,193 | 106 / 115 |
| sample 18 | 62.718 / 62.718 | -65.47 / -65.47 | 1 | 1.76 | 47,139 | 12,674 | 2,163 / 1,983 | 98 / 132 |
| sample 19 | 191.734 / 191.734 | -52.80 / -52.80 | 1 | 1.76 | 49,684 | 13,294 | 2,015 / 1,842 | 107 / 122 |
| sample 20 | -43.048 / -43.048 | -62.82 / -62.82 | 1 | 1.60 | 43,408 | 11,699 | 2,160 / 1,984 | 93 / 85 |
| all 23 | | | | | | | | 2198 / 2450 |

## What is left

The closed runs set the bench's CPU, and their length and time points are fixed by the settling rule and by the charge the pump's offset rests on. The changes above each save CPU while moving the path within the rule's own resolution (the ten-cycle means may still move by 2 ps when the rule holds): trtol 3 with chgtol 3 fC a fifth of the closed run's iterations, the held start about a fifth of a sample's cycles, the stop at the first edge where the rule holds 5 %, and the 30 ns ring runs 45 % of the ring runs' iterations. None of them can be taken while every figure must stay within 1 ps, 2 ps and 1 dB of the figures of commit 44cda31, which carry that same path dependence.
