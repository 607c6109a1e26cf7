# Ring tails starved of headroom

The first ring had tails of W 12, L 1 mirrored from a W 2 diode. In a scratch deck with an ideal itail at tt, band 15 rose from 764 to 825 MHz for itail 80 to 120 uA, and the supply current rose by only 18 %. The tails sat in triode at the crossing of the two inputs, where the pair's source node falls to about 0.25 V.

Widening the tails to W 48 gave back the current, but at slow the tail node still fell to 0.16 V, and the gain exponent d ln f / d ln itail dropped from 0.67 at tt to 0.52 at slow (band 8, scratch deck with an ideal itail). That exponent sets Kvco/f, so slow had 30 % less gain than tt and `make bench-ring-bands CORNER=slow` gave overlap_pct = 2.05.

The final stage has tails of W 192, L 1, a pair of lvt W 16, L 0.15, and loads of W 14 (diode) and W 11 (cross-coupled). The low level sits higher and the tail keeps about 0.2 V at slow. With the final bank and V2I the same bench at slow gives overlap_pct = 7.78.
