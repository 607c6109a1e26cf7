# lpf: preset follower out of headroom at the hot corners

The first tap-string driver was a closed-loop follower: a native-pair folded cascode whose output was vctrl itself, with tail and top currents large enough to source and sink 0.3 mA. Code 15 must give at least 1.2 V at 1.71 V, and it did not. Each attempt was run with `lpf_preset` under `signoff sim` on a scratch copy of the netlist, schematic with wire loads:

| attempt | change | code 15 at fast_hot | code 15 at slow_cold | other |
|---|---|---|---|---|
| 1 | svt PMOS top sources and cascodes, L 0.5 | 1181 mV | 1206 mV | the PMOS needed 1.2 V of Vgs, so the top sources sat in triode and the DC gain was about 70 |
| 2 | lvt PMOS, top sources and cascodes at L 1, tail 0.39 mA at slow_cold | 1164 mV | 1206 mV | 433 nA of leakage into vctrl at fast_hot with preset low, through the lvt cascode |
| 3 | cascodes at L 2 and their bias diode widened | 1196 mV | 1207 mV | isrc 224 uA at slow_cold, below 0.3 mA |

The cause was the current. The beta multiplier's current is 2.3 times larger at fast_hot than at slow_cold, so a tail sized for 0.3 mA at slow_cold ran 0.9 mA at fast_hot, and the top sources, at 0.8 mA each, had a Vdsat of 0.39 V against 0.23 V of room. The closed-loop output resistance (1/gm, about 0.5 kOhm) was never the problem.

The fix keeps the old driver (16 PMOS units into RSH, 1.5 kOhm) and servos a replica of it instead. The amplifier now runs a 60 uA tail, its lvt PMOS sit at low Vdsat, and the 0.3 mA comes from the driver, whose strength does not depend on the amplifier. Code 15 now gives 1220, 1216 and 1221 mV at slow_cold, fast_hot and slow (`make bench-lpf-preset`).

Two smaller faults were found on the way and fixed. The string's top switch at W 20, L 0.15 leaked 1.6 uA through the idle string at fast_hot; at W 80, L 0.35 it leaks 0.02 nA. The idle folded cascode let f2 float up to vdd, where the lvt cascode leaked into vctrl; the tail is now pulled to vss out of preset, which pulls f1 and f2 down through the native pair.
