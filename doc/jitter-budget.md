# Jitter budget

The jitter rows integrate the phase noise at 750 MHz (N = 30) from 10 kHz to 12.5 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is a model estimate. Each source's noise comes from `.noise` on transistors at the bias points of a locked cycle, the ring's own devices are weighted by the ring's impulse sensitivity from a kicked transient, and the linear loop model carries every source from where it enters to the output phase. `budget()` in `benches/noise.py` makes the runs, and `model/jitter.py` holds the arithmetic. The model bench calls `budget()` at each corner with that corner's parameters and its own loop. For development it runs alone at one corner:

    make noise CORNER=tt        # signoff sim benches/noise.toml noise --corner tt

The standalone run reads `tests/cases/params_CORNER.txt`, finds the band that the band search keeps at code 8's level and the lock level in it, and builds the loop from the corner's measured filter (R + R_mult, (M + 1) C1, C2, R3, C3), pump current at the band's code, and Kvco/f at the lock level. It prints jitter_ps, jitter_SOURCE_ps, each source's share of the power, the twelve largest devices, and the kick run's figures, and writes `noise.csv` (L(f) of each source in dBc/Hz) into its folder.

## Sources

| source | run | enters | carried to the output by |
|---|---|---|---|
| pump | the pump on its V2I's iref at the band's code, vcp held at the lock level, output current with up and dn off, then both on | vcp | Z(s) Kvco / s / (1 + G), the two runs weighted by the reset overlap's share of the cycle (pfd_reset_delay × 25 MHz, 0.75 to 0.88 %) |
| multiplier | the filter with its bias, preset low, vcp held at the lock level through 1 MH (open over the band), open-loop noise at vctrl from every device but R and R3 | vctrl | Kvco / s / (1 + G) |
| resistors | the same run, R and R3 | vctrl | the same |
| v2i | the bias and the V2I at the lock level, itail into a copy of the ring's tail mirror with one tail's drain current measured at the tail node's mean level | the ring's tail current | (α f0)² / f² per relative current density, then 1 / (1 + G) |
| ring | the ring's devices through its impulse sensitivity, and the ring's tail diode from the V2I run | the ring | 1 / (1 + G) |

R_mult is the multiplier's 1/gm of M1, so its noise is M1's channel noise, counted with the multiplier. α is d ln f / d ln itail of the kept band from its three ring runs in the parameter file. The V2I run holds vctrl with a source, because the filter's own noise at vctrl is counted in the filter run.

The kit models the xhigh_po body as a resistor whose value depends on its voltages, and ngspice makes it a noiseless behavioural source. Every xhigh_po body in the bias, pump, filter and V2I therefore gets a linear resistor of 1000 times its value in parallel, and that resistor's noise is scaled by 1000. The body's value comes from the kit's sheet resistance at the corner's resistor setting and the drawn size. Without this, R, R3, R_v2i and the I_fix filter resistor would add nothing.

## The ring

The kick run has the V2I, ring and output buffer on transistors at the lock level, in the kept band, with the buffer loaded by 100 fF and mon by a kit inverter (trap, 200 steps a cycle). The run pauses at 50 ns, where the period is read from its own edges, and the kicks are planned on that period from 60 ns, where it has settled within 0.02 ps. Each of 16 phases gets a 1 fC kick into p0 and then a −1 fC kick, 4 cycles apart, and every fourth phase is kicked again at ±2 fC: 40 kicks in all. The kicks are Gaussian current pulses (σ 10 ps) written as an expression of time, because a PWL source would add breakpoints at every kick. The edges of p0 − n0 are fitted with one period and one offset between kicks, leaving out 1.5 cycles after each kick and any edge within 40 ps before one, which the kick's leading part has already moved. Each pair's phase shift per charge is half the difference of its two shifts. That cancels whatever does not change sign with the charge, which is 0.05 to 0.22 mrad a kick against 2 to 7 mrad/fC of sensitivity.

The device noise comes from the ring alone with its eight nodes and itail held at their levels at 16 points of an unkicked cycle. At each point `.noise` gives every device's current into the sources that hold p0 and n0 at 10 kHz, split into its white part and its flicker coefficient. The node n0 has p0's sensitivity half a cycle later. Following the impulse sensitivity model of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee, the sections on the impulse response model for excess phase and on cyclostationary noise sources), each device's effective sensitivity is Γ_p(x) a_p(x) ± Γ_n(x) a_n(x), where a is the square root of its density into that node at phase x. The sign is + for the tails, whose current leaves both nodes alike, and − for the pair and the bank switches. The white part is weighted by the mean square of the effective sensitivity, the flicker part by the square of its mean, and the four stages add alike.

The ring's tail diode (XMD) carries the same current change to all four stages at once, so it is counted through α in the V2I run instead.

Two checks are printed:

- linearity: the ±2 fC pairs against the ±1 fC pair of the same phase, 0.54 to 2.09 % of the sensitivity's peak in the runs below (the run fails above 10 %);
- tail gain: the sensitivity with the tails' steering shares gives d ln f / d ln itail of 0.49, 0.45 and 0.51 at tt, slow and fast in the runs below, against 0.56, 0.52 and 0.57 from the ring runs, so the two ways of counting tail current noise agree within 10 to 14 %.

## Results

From `make noise CORNER=tt`, and from the same bench at slow and fast (`signoff sim benches/noise.toml noise --corner X`), on commit 85b8e56 with C1, C2 and C3 halved, the ring extracted from its layout and the other blocks schematic. Each corner's parameter file was remade by `make params CORNER=X` on that commit first. Every figure is a model estimate.

| figure | tt | slow | fast |
|---|---|---|---|
| band, lock level | 13, 983.6 mV | 15, 1095.2 mV | 10, 860.7 mV |
| loop: Icp, Kvco/f | 151.9 µA, 0.325 /V | 126.2 µA, 0.243 /V | 176.0 µA, 0.369 /V |
| jitter, 10 kHz to 12.5 MHz (jitter_ps) | **9.89 ps** | **11.57 ps** | **9.03 ps** |
| pump | 1.32 ps | 1.27 ps | 1.35 ps |
| multiplier | 3.68 ps | 4.12 ps | 3.42 ps |
| resistors (R, R3) | 0.89 ps | 0.97 ps | 0.77 ps |
| bias and V2I | 5.03 ps | 6.30 ps | 4.38 ps |
| ring (its tail diode alone) | 7.51 ps (5.80 ps) | 8.64 ps (6.70 ps) | 6.95 ps (5.35 ps) |
| with every flicker term left out (white_jitter_ps) | 7.22 ps | 8.70 ps | 6.30 ps |
| ring at 750 MHz in the kick run, node capacitance, swing | 751.4 MHz, 218 fF, 0.99 V | 752.6 MHz, 198 fF, 0.98 V | 750.6 MHz, 253 fF, 0.97 V |
| Γ_rms, Γ_dc (q_max = node capacitance × swing) | 0.525, −0.048 | 0.482, −0.023 | 0.585, −0.057 |
| CPU | 190 s | 230 s | 236 s |

The row jitter (15 ps) and its stretch (12 ps) are met at all three corners, the stretch at slow by 0.43 ps. The largest devices at slow are the ring's tail diode XMD (6.70 ps), a stage's tail in the ring (4.64 ps, counted through the impulse sensitivity), and the V2I's MPS, MFR, MFX, RF and MT with the multiplier's M1 (2.4 to 2.9 ps each). At tt the tail diode gives 5.80 ps and a stage's tail 4.21 ps.

On the schematic ring with wire loads and the first filter (C1 420 pF multiplied), the same command gave 10.99, 14.95 and 10.52 ps, with the ring at 8.69, 10.88 and 8.35 ps and the multiplier at 3.04, 4.28 and 3.03 ps. That run differs in the ring as well as in the filter. The model bench below compares the two filters on the same extracted ring.

The plot below is the model bench's noise.csv at tt in the README's CI run (commit 44cda31), with R cut to the plan's 4 kΩ.

![phase noise by source at tt](phase_noise_tt.png)

The model bench calls the same budget at every corner with that corner's freshly measured parameters and its own linear loop, which adds the multiplier's fitted impedance. With the halved filter, `signoff sim signoff/empress.toml model --corner X` on commit 85b8e56 gave 9.32, 10.76 and 8.42 ps at tt, slow and fast (model, estimate), within 0.8 ps of the figures above, against 10.43, 12.00 and 9.46 ps with the first filter in `.ci/run` on a clean clone of commit 8c70719.

## What the estimate leaves out

- the reference buffer, the detector's own delay noise, the divider and the output buffer;
- the supply and substrate;
- the p0 and n0 noise of a device that reaches the held nodes of other stages (the gates' noise currents), and the internal tail node's filtering at the harmonics, since the held ring is read at 10 kHz;
- the loop model's filter is the corner's fitted ideal network, not the multiplier's measured impedance (the model bench passes its own loop).

The explicit R was later cut so that R is the plan's 4 kΩ at tt again (failure note 'Loop filter: halving C1 raised R and put the gain over its window at fast'). The figures above are from before that change; the README's CI run gives the figures after it.
