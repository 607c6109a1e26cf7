# Band switches

NMOS switches driven straight from the band bits put the capacitance in for a high bit, so band 15 came out the slowest band (band 15 at 252 MHz, band 0 at 974 MHz in a scratch deck at tt). PMOS switches with their gates on the band bits fixed the order without inverters.

The PMOS switches then misbehaved at slow_cold. Their plates float near vdd and their threshold is about 1 V cold, so the on-resistance of the band-0 switches rose and band 0 ran 2 % faster at -40 °C than at 125 °C, against the trend of the other bands (scratch deck, ideal 100 uA itail; doubling the switch width removed the difference). The bank now uses NMOS switches behind four kit inverters. Their plates sit near ground (held there by resistors since the fault in Floating bank plates), so the switches see the full gate drive at every corner, and they need half the PMOS width here for a lower resistance, which also lowers the residual capacitance of an open switch.
