# lpf: x15 mirror pole under 2 MHz at slow

The plan asks for the x15 mirror pole at 2 MHz or more at slow and for sigma(dVT) referred to M1 of 0.45 mV or less. With R_mult held near 0.55 of R, gm1 is fixed, so the pole falls with M1's area while the mismatch rises as it shrinks. Both cannot be met. Each attempt kept the rest of the design and changed only M1 and M2 (M2 is 15 units of M1):

| M1 (um) | area (um2) | mirror_pole_mhz, slow | sigma voff_mv, tt | sigma terr_120ua_ps, tt |
|---|---|---|---|---|
| W 20 L 4 | 80 | 0.745 | 0.424 (200 samples) | 74 |
| W 14 L 2.86 | 40 | 1.47 | 0.49 (40 samples) | 84 |
| W 11.4 L 2.28 | 26 | 2.24 | 0.59 (40 samples) | 102 |

Runs: `make bench-lpf-ac CORNER=slow`, and `signoff sim benches/lpf.toml mismatch --samples N -j 1`.

W 20 L 4 is kept, because the mismatch feeds a binding row (static phase error over mismatch) and the pole costs little here. The mirror's input is node B, which also carries C1, so above the pole the multiplier turns into a resistance of about (1 + C_B/C1)/(16 gm1) rather than 1/gm1 in series with 26 pF. At tt the effective capacitance is 314 pF at 1 MHz against 419 pF at 10 kHz, and the whole filter's impedance at 1 MHz is 3.8 % from the ideal network (zerr_1m_pct).
