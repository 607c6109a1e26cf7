# pump: a mismatch sample takes about three times its CPU

Each of the 20 mismatch samples of phase_error_mismatch should take at most about 75 CPU-seconds, so that the row costs about 25 CPU-minutes. A sample of the pump bench takes 124 to 234 s at tt (table below), nine tenths of it in the closed run.

## Cause

A sample's closed run is long because of the loop. It starts at the lock point with no phase error, and the mismatch's offset builds up with the closed loop's slowest pole, whose time constant is 1.34 to 1.51 µs at tt at the lowest code (linear model on each run's own pump current, ring gain and fitted filter). About a third of the offset comes on that pole. The mean of ten cycles moves by less than 2 ps from the ten before only once that tail is under about 8 ps, and the rule must then hold for 1.1 times the time constant. A sample with an offset of 80 ps stops after about 4 µs, and one of 200 ps after about 6 µs.

A microsecond is costly because the deck must resolve the pump's charge. The static offset rests on the net charge of each cycle, 0.1 fC a picosecond at 95 µA, while ngspice's default chgtol is 10 fC. About 410 MOSFETs are evaluated at each iteration (the lpf holds 140 with its preset driver and kit cells, and the detector 160, 112 of them in its four kit flip-flops), and the detector, pump and reference buffer need 150 time points in the 3 ns after each reference edge.

## Attempts

Scratch copies of the closed deck at tt, run alone with `ngspice -b`, analysis time from rusage. First the nominal deck over 0.8 µs from the lock point:

| change | CPU | note |
|---|---|---|
| none (trtol 1, which ngspice sets beside XSPICE, chgtol 10 fC, largest step 1 ns) | 34 s | |
| trtol = 20 | 32.6 s | no effect, because the XSPICE trtol overrides it |
| itl4 = 40, or bypass = 1 | 32.1 s, 34.2 s | |
| method = gear | 39.8 s | |
| largest step 2 ns, 4 ns | 29.2 s, 28.4 s | |
| xtrtol = 7 | 18.5 s | |
| xtrtol = 7, largest step 4 ns | 16.6 s | |
| oscillator and divider as one d_osc at f/N (1.6 µs) | 71.5 s against 68.3 s | the oscillator's events do not set the step |

Then the deck of the sample with seed 2 over 3 µs, against the run with trtol 1 and chgtol 0.1 fC, whose offset moved smoothly:

| trtol, chgtol, largest step | CPU a microsecond | offset at 2.9 µs |
|---|---|---|
| 1, 0.1 fC, 1 ns | 105 s | -81.3 ps |
| 1, 10 fC, 1 ns | 40 s | -80.2 ps, with steps of 1 to 3 ps |
| 7, 10 fC, 1 ns | 24 s | -54.8 ps |
| 7, 0.1 fC, 1 ns | 51 s | -79.7 ps |
| 7, 0.1 fC, 4 ns | 50 s | -80.0 ps |
| 7, 0.3 fC, 1 ns | 47 s | -79.7 ps, with steps of 1 to 2 ps |

trtol 7 alone halved the time but left the offset 26 ps off. The bench runs with xtrtol 7, chgtol 0.1 fC and a largest step of 4 ns. The hold was cut from 1.25 to 1.1 times the slowest time constant, and the closed run is read every 0.2 µs after the shortest run that the rule allows, so that it stops at most five cycles after the rule holds.

## Figures

| run | samples | CPU a sample | whole row |
|---|---|---|---|
| first full run, pulse reference (two samples unsettled at 8 µs) | 20 | 169 to 394 s, mean 245 s | 4893 s (82 minutes) |
| listed reference, every sample settled | 20 | 124 to 234 s, mean 177 s | 3544 s (59 minutes) |

Both were `signoff sim signoff/empress.toml pump --samples 20 -j 2`, two runs at a time beside other simulations on the machine. The three nominal runs took 108.5, 136.1 and 92.0 s at tt, slow and fast, inside their 4 minutes.

The row stays over its CPU. What is left to cut is the hold, whose length the rule needs, and the deck's cost a microsecond, which the pump's charge sets.

## Start at the sample's own equilibrium

Each run now first finds its filter's operating point with vcp tied to the lock level through 1 Ω and the pump idle, in a deck with the same devices in the same order as the closed run, so that a sample draws the same mismatch in both. Node A then sits where the multiplier's own offset puts it, and the current that vcp needs there gives the offset at which the pump's mean current supplies it. The closed run starts from that state and offset, with the tie left at 1e13 Ω. The offset that the start leaves to settle is the pump's own imbalance during the reset overlap, a few picoseconds.

`signoff sim signoff/empress.toml pump --corner tt --samples 3 -j 3`, against the same samples started at the lock point with no offset:

| run | start offset | phase_error_ps | run length | CPU |
|---|---|---|---|---|
| nominal | -0.8 ps | 6.63 (6.56) | 2.36 µs (2.36) | 121.6 s (108.5) |
| sample 1 | -54.0 ps | -42.33 (-40.85) | 2.80 µs | 141.8 s (160.5) |
| sample 2 | -88.2 ps | -84.24 (-82.48) | 2.56 µs | 127.9 s (171.4) |
| sample 3 | -83.2 ps | -79.76 (-80.91) | 2.52 µs | 111.8 s (180.5) |

The figures of the earlier runs are in parentheses. The samples now stop after the two ten-cycle means and the hold, about 2.4 to 2.8 µs at tt, so the shortest run that the settling rule allows sets their CPU. At about 45 CPU-seconds a microsecond a sample still takes over 100 s, and the 20 samples about 40 CPU-minutes, against the 25 that the bench was sized for.
