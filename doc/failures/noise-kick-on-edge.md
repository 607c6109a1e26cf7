# Noise bench: a kick that overlaps an edge

After the V2I and the ring's tail diode were scaled, the noise bench at slow stopped with "the doubled kicks depart from the ISF by 11.2 % of its peak" (`make noise CORNER=slow`). At every phase but one the ±1 fC and ±2 fC kicks agreed within 0.1 mrad/fC, and the ring ran at 752.3 MHz as before. The phase that failed lay 6 ps after an edge of p0 − n0, so the Gaussian kick (σ 10 ps) had delivered about a quarter of its charge before that edge. The edge was fitted with the segment before the kick, which its shift pulled off. Its even part was 0.34 and −0.67 mrad against about 0.01 mrad at the other phases, and the ±1 fC and ±2 fC kicks gave 2.53 and 3.27 mrad/fC.

The kicks are planned on the period from 60 ns, so where a phase falls against an edge changes with the circuit. Nothing in the ring had changed at that phase.

The fit now leaves out every edge within 40 ps (4 σ) before a kick's centre, as it already left out those within 1.5 cycles after one. On the same kicked run the phase gives 4.26 and 4.28 mrad/fC and the linearity check 0.33 %.
