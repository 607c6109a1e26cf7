# V2I: the xhigh_po resistor ignores m

R_v2i was first divided by ten by giving RV mult=10, which xschem writes as `mult=10 m=10`. The V2I then gave itail_mid_ua = 686.9 at tt, 6.0 times the 114.0 µA of the first cut instead of 10, with iref_mid_ua at 5.88 instead of 9.78 (`make bench-ring-v2i CORNER=tt`).

The kit's xhigh_po is a subcircuit whose body is a resistor with a voltage-dependent expression, and ngspice does not apply an instance's m to it. The kit's own mult parameter only scales the mismatch terms. An operating point through signoff's tt models gave 13.33 kΩ for W 1.41, L 9 with m=1 and with m=10, and 6.66 kΩ for two separate instances. The transistors do take m (a tenfold drain current for m=10, nfet_03v3_nvt and pfet_01v8_lvt).

RV is now drawn as ten instances (RV0 to RV9) of the 13 kΩ unit, and the replica in the V2I bench is ten instances too. A shorter unit (L 0.9 gives 1.31 kΩ) would have put the body's negative resistance at about 6 V instead of 60 V, close to the V2I's false operating points. With the ten units the same bench gives 1141.2 µA and an itail to iref ratio of 116.6 at tt.
