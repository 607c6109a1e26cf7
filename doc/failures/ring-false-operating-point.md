# False operating point in the V2I

`make bench-ring-bands CORNER=fast` returned kvco_b0 = 0 and a negative power, and `make bench-ring-v2i CORNER=slow` returned itail_mid_ua = 0.00012. In the failing runs the operating point had tune_src at 9 to 30 kV, tune_top and sense at 2.4 to 2.8 V and no itail, so the ring stood still. The xhigh_po model's voltage coefficient turns its resistance negative above roughly 60 V across R_v2i, and the Newton search settled there. It happened with .ic on the ring and with operating points taken one after another, not with a fresh plain operating point.

Nodesets on the V2I nodes and a diode-connected NMOS from tune_src to vdd did not remove it. A PMOS (MCP, W 0.42, L 1) with its drain on tune_src and gate, source and well on vdd did: its drain junction conducts once tune_src passes vdd by 0.6 V, so no solution above that exists. It is off in use (the v2i figures at tt did not move). All three benches and a transient started with .ic at fast now start correctly. The benches start the ring with a 10 fC current kick on p0.
