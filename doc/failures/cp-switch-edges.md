# Charge per cycle from slow switch edges

The first cp_pulse run at tt (icp 4, vcp 0.85 V) showed 32 ps of net up charge per cycle. That deck also divided by the reference current with the wrong sign, so it printed -32.2. The sign was found with a scratch copy of the deck that pulsed up alone (328 ps of charge) and dn alone (302 ps).

The waveforms showed the cause. The stand-in inverters (inv_2) drove the gates of the lvt PMOS switches (W 30, L 0.35, about 100 fF) directly, so up and upb took about 200 ps to swing while dn and dnb took 40 ps. Both PMOS switches are off near the crossing, so the up current collects on up_node and then goes to vcp, which lengthens the up pulse at its start.

Attempts, same deck, tt, vcp 0.85 V:

| change | offset (ps) |
|---|---|
| PMOS switch W 15 | 21.1 |
| PMOS switch W 15, NMOS switch W 6 to 10 at L 0.5 (closer gate loads) | 24.6 to 28.1 |
| local inverters in the pump, PMOS switch W 15 | 16.5 |
| local inverters, PMOS switch W 30 | 27.2 |

The local inverters now decouple the detector from the switch gates. What remained was set by the dump buffer (see cp-dump-buffer.md). The final drivers are W 6 / 6 for the PMOS switches (fast fall) and W 2 / 0.42 for the NMOS switches (fast rise).
