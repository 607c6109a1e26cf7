# pfd: lead flag never set with the divider's narrow fb

The first late flag started both 2 ns delays from the input levels. The lead delay inverted fb and charged a ramp through a weak PMOS while fb was high, and its flop sampled dn when the ramp crossed. The divider's retimer holds fb high for one VCO period only, 1.33 to 2.5 ns over 750 to 400 MHz, so at the top of the range the ramp was reset before it crossed and the lead flop was never clocked. The timing bench had fed fb with an 18 ns pulse, which hid this.

With fb narrowed to 1.33 ns in a copy of benches/pfd_timing.sp, run through `signoff sim` at tt on that netlist, the lag side still worked (late_lag3 = 1) but late_lead3 = 0 and late_lead5 = 0.

Fix: each delay now runs from the pulse that it measures. A weak PMOS (L 0.25) charges a ramp on the gate of a W 2.4 / L 3.5 PMOS while nu (or nd) is low, that is while up (or dn) is high. The lag flop x3 samples the up ramp on the fb edge and the lead flop x4 samples the dn ramp on the ref edge, so neither needs a wide fb. This also took out both input inverters and both clock inverters (eight devices). The timing and late benches now drive fb with a 1.3 ns pulse.

A lag sample is replaced at the next fb edge. If a lag beyond the threshold is followed at once by a lead, the lag is not reported, which needs the phase to jump by more than 3 ns in one reference cycle.
