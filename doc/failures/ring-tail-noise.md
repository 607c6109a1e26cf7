# Jitter: noise in the ring's tail current

The jitter budget (`make noise CORNER=X`, model, estimate from `.noise` of the schematic and the ring's impulse sensitivity) gives 27.4, 37.6 and 26.6 ps rms at tt, slow and fast from 10 kHz to 12.5 MHz, against 15 ps (row jitter) and 12 ps (the stretch row). The pump, the filter and the ring's stage devices give only 6.3 to 7.9 ps. The rest is noise in the current that the ring's tail mirror copies into all four stages at once, so it moves the ring's frequency directly, by d ln f / d ln itail = 0.56 of the relative current noise.

| device (tt) | jitter alone | flicker share of its power at 1 MHz |
|---|---|---|
| ring tail diode XMD (W 32, L 1) | 20.6 ps | 0.76 |
| V2I output mirror PS, PO | 7.9, 5.5 ps | 0.11, 0.17 |
| V2I I_fix sinks MFR, MFX | 7.8, 6.8 ps | 0.50, 0.06 |
| V2I tuning device MT | 7.2 ps | 0.90 |
| V2I MNB | 4.3 ps | 0.49 |
| I_fix filter resistor RF | 3.1 ps | 0 |

## Cause

The tail path runs at a high gm/I for its current. Its relative current noise, about 3e-15 /Hz white from XMD alone and several times that in flicker below 1 MHz, is carried to the output with the loop's high-pass only, and the loop's 0.76 to 1.04 MHz bandwidth leaves most of the band from 100 kHz up unsuppressed. With every flicker term left out the budget is still 16.1, 24.6 and 14.1 ps, so more device area alone does not close the row.

Raising the bandwidth does not close it either. On the same runs, the loop model with Icp × 1.35 (1.38 MHz at tt, at the bandwidth row's limit) takes the tail path from 26.6 to 21.9 ps at tt, and from 36.7 to 30.5 ps at slow.

## Fix

To meet 15 ps at slow with the other sources as they are, the tail path must fall from 36.7 to about 12.8 ps, a factor of 8 in noise power (16 for the 12 ps stretch row). Candidates, in the order we would try them, each to be rerun with `make noise` at the three corners:

- Lower gm/I in XMD and the tail transistors (longer, narrower devices at the same current), which cuts the white part per ampere in proportion and the flicker part as its square. The tail node's headroom bounds it (see the failure note "Ring tails starved of headroom").
- Source degeneration in the V2I's output mirror PS, PO and PR, and in the I_fix sinks MFR and MFX, with xhigh_po, and more area for MT.

## Attempts

No circuit was changed in this work. The figures above are the as-built starting point at commit 84fbf52 of the circuits, made by the noise bench of this commit.
