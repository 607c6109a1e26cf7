# Dump follower too weak for single-sided pulses

While up is high and dn is not, the dn source keeps drawing Icp from the dump, and the follower must supply it. The folded-cascode follower of cp-dump-buffer.md drove the dump directly from its 10 µA branches, so a single-sided pulse of a few nanoseconds ran the dump down to the rail and it took hundreds of nanoseconds to come back.

The follower now drives the dump through a native source follower (MSF, nfet_03v3_nvt W 80 L 0.5) with its gate on the old OTA output and a sink of 44 × iref under it (MSK, 176 units of W 2 / L 2 on their own diode, MNSK, fed by a copy of MPCB). The sink sets what the follower can take from the dump, and the source follower can give more than that. Because the sink is a multiple of iref, it follows Icp over the window and the corners. A 0.2 pF MIM (CX) on the gate sets the loop near 100 MHz. The sink has its own diode so that the dump's swing does not couple into iref, which feeds the current DAC.

Trains of three single-sided up pulses, one a reference cycle, at icp 6 (the table's highest code) with the V2I at vctrl = vdd (221 µA), from vcp 0.5 V into the filter stand-in of cp_pulse, tt. Scratch copies of the deck with three pumps: the old follower, the new one, and an ideal follower (a controlled source from vcp) in their place:

| follower | qerr 2 ns (%) | qerr 10 ns (%) | largest vcp − dump (mV), 2 ns / 10 ns |
|---|---|---|---|
| folded cascode, ±10 µA | 2.20 | -1.03 | 399 / 853 |
| native source follower, 44 × iref sink | 2.11 | -0.89 | 82 / 111 |
| ideal | 2.08 | -0.90 | 0.4 / 0.4 |

The new follower stays within 0.04 % of the ideal one. What remains with the ideal follower is the pump's own: the switches' edges lengthen each pulse by about 40 ps, and the up current falls as vcp climbs about 0.4 V during a 10 ns pulse. The dump still lags a fast-rising vcp by up to 150 mV, because the follower's loop is near 100 MHz while vcp climbs at Icp / C2, about 40 mV/ns. The lag costs no charge, as the table shows.

The same bench at every corner (`make bench-cp-pulse`) is in the loop-gain note. The in-lock charge per cycle at vcp 1.2 V rose from 9.4 ps with the old follower to 17.1 ps at tt. The ideal follower gives 14.5 ps there in the scratch deck, so this is the pump's switching, not the follower. The follower costs about 0.8 mW at tt (the pump's supply at icp 4 went from 0.42 to 1.39 mW).
