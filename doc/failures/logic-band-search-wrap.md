# logic: neighbour of band 15 wrapped to band 0

The first pll_ctrl counted the neighbour of the last search trial one band up whenever the trial's count was not above 4N, and sent band 15 to the end-band recount only when its count was not above 4N either. A band 15 that read exactly 4N passed neither test as intended: it is not below the target, so it needs no recount, yet the neighbour step took band 15 + 1, which wraps to band 0 in four bits.

`make rtl-check` showed it with the idealised oscillator scaled so that band 15 runs at exactly 750 MHz at the preset and N = 30: the search ended on band 0 instead of band 15.

Fix: a last trial at band 15 that reads exactly 4N is kept and goes straight to the pump table. A count below 4N still goes to the recount at plev 15. The case stays in `rtl/pll_ctrl_tb.sv`.
