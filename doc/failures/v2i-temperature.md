# Held band over temperature

The bias current rises by 63 % from -40 to 125 °C at every process corner (`benches/bias_temp.sp`), and the ring at a fixed current is nearly flat over temperature. With I_fix mirrored from ib alone the held band would move by about 20 %. Through signoff the xhigh_po resistors show no temperature coefficient (R_v2i replica 15.30 kOhm at slow and 15.32 kOhm at slow_cold), so in these runs the tuning current moves only with the native device. That is how the models are handled, not how the resistor behaves: the combined models that signoff loads carry the body's tc1 on a .model card, which ngspice ignores for a voltage-dependent resistor. The kit's plain ngspice models keep it, and give 14.41 kOhm at -40 °C and 11.49 kOhm at 125 °C for W 1.41, L 9 (tt), 20 % less when hot. The trims below were made on the flat resistor.

Attempts, frequency of bands 0, 8 and 15 at vctrl 0.85 V, hot against cold (`make bench-ring-held` at slow, slow_cold, fast and fast_hot, or the same runs in scratch decks while the ring was still changing):
- I_fix from one native device at a fixed gate (it falls 20 % from -40 to 125 °C): -5 to -6 % at slow, -11 to -12 % at fast, and band 0 at 0.5 V reached 428 MHz at fast, over the 400 MHz limit.
- I_fix from an lvt device only: within 2.6 % at slow, -6 to -8 % at fast, band 0 at 0.5 V 423 MHz at fast.
- lvt W 3.3 and regular W 2.6, PMOS switches: +1.1 to +4.0 % at slow, -1.9 to +1.3 % at fast.
- lvt W 3.5 and regular W 2.0 with the final ring: -0.8, -2.6 and +0.6 % at slow, -0.1, -3.5 and -8.0 % at fast.
- lvt W 2.8 and regular W 2.8 (final): +0.8, -0.2 and +3.0 % at slow against slow_cold, +1.3, -2.1 and -6.3 % at fast_hot against fast.

fast_hot also runs at 1.71 V against 1.89 V at fast. In scratch decks at ff, -40 °C, going from 1.89 to 1.71 V costs 2.3, 2.2 and 3.6 %, and at 1.89 V going from -40 to 125 °C moves the three bands by +3.1, -0.5 and -4.1 %. That spread between band 0 and band 15 is the ring's own at ff and no coefficient of itail, which moves every band alike, takes it below about 3.6 % either way.

## On the plain models

`make plain-temp` runs ring_held on the kit's plain models at -40 and 125 °C (typical resistors with ss, tt or ff transistors; doc/plain-models.md has every figure). Hot against cold, the preset frequency moves by:

| process, supply | band 0 | band 8 | band 15 |
|---|---|---|---|
| tt, 1.8 V | +14.0 % | +9.3 % | +7.9 % |
| ss, 1.71 V | +11.9 % | +10.2 % | +12.9 % |
| ff, 1.89 V cold and 1.71 V hot | +13.0 % | +9.3 % | +3.3 % |

against +0.8 to +3.3 % and -6.3 to +1.3 % through signoff. Every xhigh_po falls together when hot: R_v2i, so the tuning current rises, and R1 of the bias, so ib and the part of I_fix that follows it rise by more than the 63 % above. Both raise itail, and the held band runs fast when hot by three to four times the tuning room that a held band has (about 3 %). The held-band trim of MFX and MFR therefore rests on the flat resistor and must be redone on the plain models, for example with a larger share of I_fix from the lvt device, or with the bias resistor of another poly. Until then a band calibrated cold cannot hold lock hot, and the logic's relock on a loss of lock is what keeps the part locked.
