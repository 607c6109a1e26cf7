# v2i: an operating point with the tuning current off

An operating point of the V2I, with the ring or the ring's tail input device as its load, gives itail = 57.26 uA at vctrl = 0.3 V and at 1.025 V, less than the 61.2 uA at vctrl = 0 V. The tuning current is off in that solution. At 0, 0.5, 0.675, 0.85 and 1.2 V and at vdd the operating point gives the rising curve. A transient that steps vctrl through the same values, starting from the operating point at 0.85 V and holding each value for 300 ns, gives 77.4 uA at 0.3 V and 126.4 uA at 1.025 V, and never shows the low state. Runs: tt, schematic with wire loads, the first version of the V2I deck of benches/params.py (a DC sweep with `op` at each point), then the transient.

The characterisation measures the V2I's transfer by the transient and checks that the AC run's operating point at 0.85 V agrees with it within 1 %. Whether the low state can be reached at power-up, with the bias and vctrl rising together, was not checked, and this stays open for the V2I.
