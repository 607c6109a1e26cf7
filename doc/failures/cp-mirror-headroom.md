# Pump up current fell with vcp

The first pump had lvt PMOS mirrors at L 1 with cascodes at L 0.5, and NMOS at L 1 and 0.5. `make bench-cp-match CORNER=tt` gave mismatch_icp7_pct = 2.52 and mismatch_icp15_pct = 5.13. The up current fell by 1.7 % (icp 7) from vcp 0.5 to 1.2 V while the down current stayed within 0.2 %. The short cascode let up_mid move by 18 mV, and an lvt mirror at 0.25 V of Vsd changes its current by about 0.1 % per mV. The down copy of the reference ran 1 % high for the same reason, because its cascode drain sits at nref (0.7 V) and the reference cascode drain at pref (1.1 V).

Attempts, each with the same bench and a 1 us ramp of vcp (mismatch_icp7_pct):

| change | tt | slow | fast |
|---|---|---|---|
| cascode L 1, W 120 | 1.34 | | |
| and PMOS switch W 20 | 1.07 | 3.27 | 0.85 |
| cascode L 2, W 120, switch W 20 | 1.05 | 5.73 | 0.49 |
| cascode L 1, switch W 30, cascode bias drop cut to 0.2 V (RPC L 2.8) | 1.84 | 3.01 | 1.69 |
| cascode W 180 | 1.83 | 2.44 | 1.72 |
| mirror W 240 L 2, cascode W 240 L 2 | 0.86 | 2.32 | 0.58 |
| cascode W 480 L 2 (W/L 240) | 0.83 | 1.41 | 0.62 |

At the slow corner the PMOS stack has 0.51 V between 1.71 V and vcp 1.2 V, so the cascode must stay saturated with about 0.25 V. Only the weakly inverted cascode (W/L 240) did that. The final cell, with the local drivers and the folded dump buffer, gives 0.66, 1.15 and 0.47 % at tt, slow and fast (icp 7) over a 4 us ramp of vcp.
