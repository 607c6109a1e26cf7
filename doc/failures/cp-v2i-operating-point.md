# False operating points of the V2I inside the pump benches

Once the pump took its reference from the V2I, `make bench-cp-pulse CORNER=tt` printed power_icp15_uw = 875 against 1666 in the run before, with nothing changed in the circuit. A scratch operating point of the same deck at icp 15 had the V2I's tune_src at 66 V, and itail and iref at half their values. At icp 4 the same deck solved correctly. This is the false solution of the xhigh_po body that the ring benches met (see ring-false-operating-point.md), where the resistor's voltage coefficient turns it negative, and MCP did not keep Newton out of it here.

Source stepping alone found the real point in that deck, but in cp_gain at slow_cold it found a second false one: no tuning current, tune_src at 0 V and itail near zero, so icp_code7_ua read 2.1e-5 while the band runs of the same deck read the right currents.

Scratch operating points, tune_src in volts:

| option | cp_pulse, tt, icp 15 | cp_gain, slow_cold, icp 7 |
|---|---|---|
| none (Newton, then gmin stepping) | 66.0 | 0.299 |
| `.option noopiter` | 66.0 | 0.299 |
| `.nodeset` on tune_src, tune_top, sense and itail | 66.0 | |
| `.option rshunt=1e9` | 0.317 | 0.300, but Icp 3.6 % low |
| `.option noopiter gminsteps=0` (source stepping alone) | 0.316 | 0 |
| source stepping from node sets on tune_src, sense and tune_top | 0.316 | 0.299 |

The pump benches (cp_match, cp_pulse and cp_gain) now use source stepping from those node sets. The same operating point of the pulse deck at slow, fast, slow_cold and fast_hot also lands on the real point. `rshunt` was not kept, because 1 GΩ at every node moved Icp by 3.6 %.
