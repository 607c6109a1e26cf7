# decks: the plain ngspice benches take too much of the CI budget

Six benches of signoff/empress.toml are plain ngspice decks: gain (benches/cp_gain.sp), bands (benches/ring_bands.sp), pfd (benches/pfd_timing.sp), release (benches/lpf_release.sp), preset (benches/lpf_preset.sp) and multiplier (benches/lpf_ac.sp). The ring configuration signoff/ring.toml adds one more, benches/ring_fmax.sp. In the clean-clone `.ci/run` of commit 44cda31, in this machine's fast phase, the six took 1856 CPU-seconds for tt, slow and fast together (wall time of each run's folder, one ngspice thread a run): gain 556, bands 640, pfd 317, release 250, preset 59 and multiplier 34. For CI to keep room under its 200 CPU-minutes we had to bring them down to about 1000.

Every figure that a row judges had to stay within 0.2 % of that run for frequencies, gains, currents and ratios, within 0.3 mV for levels in mV, and flags identical, with every row met or missed as before.

## Where the time went

Counts from the logs of the CI run at tt (decks of commit d95f84a, the same as 44cda31):

| bench | analyses | transient time points | where the cost lay |
|---|---|---|---|
| gain | 12 operating points, 9 transients | 13,923 | Both filter copies sat in every transient, though only the .ac run reads them, and the second doubled the cost of each time point. Probes lasted 50 ns in every band, and the runs 31 probe periods where rise 25 came by 25.3. |
| bands | 42 transients | 71,204 | 41 runs of 25.9 guessed periods at 65 steps a guessed period (62 to 73 a measured cycle), of which ten from rise 10 are read. The guesses run up to 12 % high, so most runs went 3 to 7 periods past rise 20. |
| pfd | 1 transient of 927 ns | 46,896 | Every step was held to 20 ps, though the detector is quiet for most of each 40 ns cycle. |
| release | 1 transient of 1.84 µs | 2,998 | The largest step was 1 ns with three filter copies in the circuit. About 1,300 points fall within 3 ns of a reference edge. |
| preset | 24 operating points | – | Each is solved from scratch with gmin stepping, about 450 Newton iterations over all three copies. |
| multiplier | 7 .ac runs | – | Each .ac run solves the operating point again. |
| ring (ring.toml) | 2 transients | 5,104 | A 40 ns probe for a rise 8 that comes by 9 ns, and a run of 47 guessed periods for rise 30. |

## Changes

- **gain.** R comes from one filter copy in two .ac runs. The second sets the follower's gain to zero, so that its 1 F capacitor holds vcp, and the difference of the two admittances at A is the explicit R. The second copy and its bias copy are gone from every transient. The measuring runs last 28 probe periods. The first band's probe lasts 50 ns, and a later band's 10.5 periods of the band run before, taken 4 % faster a band (the band plan steps 5 to 11 %), with a rerun of 50 ns when it holds no eighth rise. The time steps are unchanged, and only the vectors that the deck reads are saved.
- **bands.** Each run steps at 1/50 of the period of a frequency 13 % above the guess, about 57 steps a guessed period and, from the measured frequencies, at least 53 a measured cycle at the three corners. The band runs are read from rise 5 to 15 and last 15.5 periods of a closer estimate (the period a straight line through the two bands below, or the band below's ratio of top to bottom). A run without rise 15 runs again 15 % longer on the same steps, and a run with fewer than 50 steps a measured cycle voids the bench. The gain, power and clamp runs keep rise 10 to 20 and last 20.5 estimated periods. The first probe steps at 40 ps.
- **pfd.** trtol = 1 sets the steps at the edges, and between them the step may grow to 300 ps.
- **release.** The largest step is 5 ns.
- **multiplier.** 10 kHz, 100 kHz, 1 MHz and 10 MHz share one decade .ac run, and 3 MHz has a second.
- **ring.** The probe lasts 20 ns and the measuring run 34 probe periods, on the same steps.
- **preset.** Unchanged.

Tests with known answers are in tests/test_gain_deck.py, tests/test_bands_deck.py and tests/test_multiplier_deck.py. They run each deck on model cells (tests/cases/) whose ring is a sine of known frequency and whose filter is a known RC network. They also check the reruns, the worst band picked in either order, and that a dead band, a band too far above its guess or a probe without its eighth rise ends in an ngspice error.

## Tried and dropped

| change | result |
|---|---|
| both filter copies kept out of the transients by `.if` on a parameter, with alterparam and reset after the .ac run | any `.if` in the deck left the kit's resistor and capacitor parameters undefined ("Undefined parameter [rrdl]"), because ngspice then reads the model files in order and they refer forward |
| the filter copies at m = 0 | ngspice stops with a fatal error |
| KLU in the gain deck | the first operating point's source stepping failed on a singular matrix at xout.gp, and the transient operating point had not ended after 12 CPU-minutes |
| the follower's gain left at zero through the transients | slower than with the follower (stopped after twice the time) |
| bands at 50 steps a measured cycle (rise 10 to 20, 21.2 estimated periods) | band_overlap moved by -0.255 % at slow (fmax -0.145 %) |
| the bands' gain runs read from rise 5 | kvco_b15 moved by -0.40 % at slow, against -0.15 % from rise 10 |
| pfd at a largest step of 100 ps with the default trtol | widths and skews up to 18 ps off the run held at 5 ps |
| pfd at a largest step of 1 ns with trtol = 1 | 6 % fewer CPU-seconds than at 300 ps, the same flags and widths within 0.7 ps of it; not needed |
| release with trtol = 20 | release_peak_mv moved from -13.84 to -10.70 mV |
| preset codes and forced levels as .dc sweeps | every point ran gmin stepping again, so the bench took longer |
| preset with source stepping | 32 % fewer Newton iterations and levels within 11 µV, but the idle leakage moved from 2.1 to 7.2 pA and the false points seen at fast before were not run apart, so it was not taken |

## Accuracy

The gain bench keeps its time steps, and R and Icp to every printed digit but R_mult at slow, which moved by 0.15 Ω. Kvco/f still moved, because the solution's last digits change without the second copy: band 0 by +0.14, -0.17 and -0.03 % at tt, slow and fast, bands 8 and 15 by at most 0.04 %. ratio_min and ratio_max come from bands 15 and 8 at every corner.

The bands bench at tt against scratch runs of the same circuit at 200 steps a cycle over 45 periods, read from rise 10 to 20:

| run | 200 steps | d95f84a | 3f99f35 |
|---|---|---|---|
| band 0 at 0.5 V (MHz) | 245.488 | 245.366 (-0.050 %) | 245.347 (-0.057 %) |
| band 0 at 1.2 V | 322.666 | 322.486 (-0.056 %) | 322.458 (-0.064 %) |
| band 15 at 0.5 V | 762.161 | 760.785 (-0.181 %) | 760.607 (-0.204 %) |
| band 15 at 1.2 V | 979.470 | 977.734 (-0.177 %) | 977.342 (-0.217 %) |

At tt the coarser steps alone lowered the 32 band frequencies by up to 0.07 %, and reading from rise 5 instead of 10 then raised those four by 0.01 to 0.05 %. Against the CI run every band frequency moved by -0.05 to +0.04 % at tt, slow and fast, kvco by at most 0.16 % and fclamp by at most 0.08 %.

The pfd bench against a run held at 5 ps steps (tt): every width and skew within 3.3 ps, against 2.9 ps at the old 20 ps steps. At the three corners the widths and skews moved by at most 4.7 ps from the CI run, and the late flags did not move.

The release bench moved its boost figures by at most 0.04 µV and its own release figures by at most 10 µV (release_peak_mv at fast).

## Figures

Rows at tt, slow and fast, from `signoff sim signoff/empress.toml BENCH --corner C` (and signoff/ring.toml for ring) on the decks of commit 3f99f35, against the CI run of 44cda31:

| row | unit | tt before / now | slow before / now | fast before / now |
|---|---|---|---|---|
| band_low | MHz | 245.366 / 245.347 | 187.180 / 187.159 | 351.199 / 351.163 |
| band_high | MHz | 977.734 / 977.342 | 769.309 / 768.933 | 1289.19 / 1288.97 |
| band_overlap | % | 15.6742 / 15.6712 | 10.2090 / 10.2171 | 17.5576 / 17.5505 |
| late_lead, late_constant_lead, late_lag | flag | 1 / 1 | 1 / 1 | 1 / 1 |
| late_quiet_lag, late_quiet_lead | flag | 0 / 0 | 0 / 0 | 0 / 0 |
| pump_off_up | mV | 0.0419 / 0.0341 | 0.0328 / 0.0341 | 0.0450 / 0.0444 |
| pump_off_dn | mV | 0.0479 / 0.0362 | 0.0373 / 0.0396 | 0.0527 / 0.0666 |
| boost_step | mV | -0.001477 / -0.001471 | -0.02062 / -0.02059 | -0.0000515 / -0.0000510 |
| boost_step_1us | mV | -0.001484 / -0.001478 | -0.02077 / -0.02073 | -0.0000517 / -0.0000512 |
| preset_code8 | mV | -1.613 / -1.613 | -1.448 / -1.448 | -2.849 / -2.849 |
| preset_low | mV | 449.175 / 449.175 | 426.898 / 426.898 | 470.980 / 470.980 |
| preset_high | mV | 1284.91 / 1284.91 | 1220.66 / 1220.66 | 1347.56 / 1347.56 |
| gain_ratio_min | ratio | 0.986743 / 0.986808 | 0.770571 / 0.770497 | 1.11484 / 1.11478 |
| gain_ratio_max | ratio | 1.01516 / 1.01547 | 0.856176 / 0.855842 | 1.15014 / 1.15013 |
| icp_floor (missed as before) | µA | 95.5075 / 95.5075 | 84.2594 / 84.2594 | 117.831 / 117.831 |
| multiplier_c_eff | pF | 209.738 / 209.738 | 235.472 / 235.472 | 185.398 / 185.398 |
| ring_band_high | MHz | 977.685 / 977.685 | 769.200 / 769.200 | 1289.05 / 1289.05 |

Of the frequency and ratio rows the largest move is band_overlap at slow, +0.079 %. The levels in mV moved by at most 0.014 mV (pump_off_dn at fast), and every row is met or missed as before.

## CPU

The old decks (an export of commit d95f84a in the worktree's build/old) and the new ones ran side by side, one bench at one corner, both through `signoff sim`. CPU-seconds are user and system time of the command, with other simulations on the machine:

| bench | tt old / new | slow old / new | fast old / new | ratio |
|---|---|---|---|---|
| gain | 297.9 / 157.4 | 456.3 / 236.9 | 297.0 / 108.2 | 0.48 |
| bands | 115.4 / 61.5 | 104.6 / 58.3 | 99.8 / 61.1 | 0.57 |
| pfd | 102.7 / 22.1 | 126.9 / 29.8 | 89.2 / 19.1 | 0.22 |
| release | 101.9 / 67.7 | 83.6 / 60.2 | 90.0 / 76.1 | 0.74 |
| preset | 39.1 / 33.9 | 15.8 / 16.3 | 28.9 / 27.0 | same deck |
| multiplier | 21.4 / 5.7 | 7.6 / 3.7 | 8.4 / 4.1 | 0.36 |
| ring (ring.toml) | 14.3 / 13.8 | 9.7 / 7.2 | 15.4 / 9.6 | 0.78 |

The same decks at tt run by ngspice alone, two at a time, with rusage at the end:

| bench | Newton iterations old / new | time points (rusage) old / new | CPU-seconds old / new |
|---|---|---|---|
| gain | 81,576 / 68,066 | 14,988 / 12,225 | 316.5 / 143.8 |
| bands | 260,238 / 158,373 | 71,204 / 40,754 | 84.9 / 50.0 |
| pfd | 142,961 / 28,333 | 46,921 / 7,534 | 88.8 / 18.0 |
| release | 11,553 / 7,959 | 3,003 / 1,813 | 85.2 / 56.8 |
| preset | 11,167 / 11,167 | – | 26.7 / 29.2 |
| multiplier | 2,863 / 818 | – | 10.3 / 3.5 |
| ring | 17,785 / 11,376 | 5,104 / 3,255 | 7.2 / 4.2 |

The preset deck did not change, so its spread of 10 % either way shows the noise in these figures. Applied to the 1856 CPU-seconds of the CI run, the three-corner ratios give about 955 CPU-seconds (gain 266, bands 362, pfd 71, release 185, preset 59, multiplier 12), and the tt counts about 930. No clean-clone `.ci/run` has been made on these decks yet.
