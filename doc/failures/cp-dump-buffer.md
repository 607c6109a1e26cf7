# Dump node did not follow vcp

The first dump buffer was a five-transistor OTA with a 3.3 V native pair at L 0.9. In a scratch copy of cp_pulse at tt (icp 4, vcp 0.85 V) the dump sat 18.9 mV above vcp. Every switch moves up_node and dn_node by that amount, about 130 fF in all, and the run gave 16.5 ps per cycle. The short native device, with its drain 0.3 V higher on the diode side, set the offset.

A 5 V native pair at L 2 and loads at L 2 cut the offset to -1.6 mV and the charge to -3.8 ps. The full deck (`make bench-cp-pulse`) then gave offset_vcp120_ps = -36.6 at the slow corner. At vcp 1.2 V and 1.71 V the diode node of the PMOS load sat below the source of the native pair, so the OTA stopped following and the dump stayed 37 mV low.

The buffer was changed to a folded cascode: PMOS sources fold the pair currents into cascodes biased from pcas, with an NMOS mirror at L 4. The same bench then gave -3.0 ps at slow, vcp 1.2 V, and the dump followed vcp within 10 mV from 0.45 to 1.26 V at tt, fast and slow_cold.
