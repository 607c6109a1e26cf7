# loop: feedback edges of the first phase-domain oscillator model

The settling run's first oscillator and divider model integrated the divider's phase on a capacitor and made fb from it with B-sources (a tanh edge where the phase crosses a whole cycle, behind 1 kOhm and 15 fF). In a scratch deck with vctrl held, the first fb edge came 125 ps early at a 0.5 ns maximum step and the high time was 1.62 ns instead of 1.33 ns. With a 10 ps step the edges were exact, so the error was the step control: nothing in the model made the solver slow down before an edge, and the RC's charge was below the charge tolerance. A larger capacitor (1 pF behind 15 Ohm) did not help.

The model now uses the XSPICE controlled oscillator (d_osc) with the straight-line f(vctrl) and a d_fdiv divider into a dac_bridge. In the same scratch deck its feedback periods were 40.000 ns exactly after the first, at 568 time points for 400 ns.
