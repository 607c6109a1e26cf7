# Compliance sweep jumped to a false operating point

The first bias_start deck measured compliance with a DC sweep of a held output from 0.4 to 1.0 V. Under `make bench-bias-start CORNER=slow_lowrc` it printed compliance_pct = 6099.3. The first point was right (16.1 uA), but from the second point on the solver settled on a solution with pbias at -1.26 V and pcasc near 3e8 V, where the xhigh_po voltage coefficient makes the cascode resistor's value negative. The same deck run outside signoff, with ngspice's default options, did not jump.

The circuit was not at fault. The sweep was replaced by two extra instances in the transient, one output held at 0.4 V and one at 1.0 V, which gave 0.18 % at the same corner. Any deck that sweeps a node of this cell should check its node voltages for such a jump.
