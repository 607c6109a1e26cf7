* Behavioural ring: a limit-cycle oscillator whose frequency is itail times a band gain, with eight phases
* f = itail x 5.5 MHz/uA / (1 + 0.227 (15 - band)): 1.1 GHz at 200 uA in band 15 and 757 MHz in band 13.
.subckt ring_beh vdd vss itail band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0
vsense itail tail 0
rtail tail vss 3k
bband band 0 v = 8 * (v(band3, vss) > 0.9) + 4 * (v(band2, vss) > 0.9) + 2 * (v(band1, vss) > 0.9) + (v(band0, vss) > 0.9)
bw w 0 v = 2 * pi * 5.5e12 * abs(i(vsense)) / (1 + 0.227 * (15 - v(band)))

* OSCILLATOR STATE
bx 0 x i = 1p * (-v(w) * v(y) + 2e8 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))
by 0 y i = 1p * (v(w) * v(x) + 2e8 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))
cx x 0 1p
cy y 0 1p
rx x 0 1g
ry y 0 1g
ikick 0 x pulse(0 100u 0 10p 10p 20p 1)

* PHASES
bp0 p0 vss v = 1.2 + 0.3 * tanh(4 * v(x))
bn0 n0 vss v = 1.2 - 0.3 * tanh(4 * v(x))
bp1 p1 vss v = 1.2 + 0.3 * tanh(4 * (0.7071 * v(x) - 0.7071 * v(y)))
bn1 n1 vss v = 1.2 - 0.3 * tanh(4 * (0.7071 * v(x) - 0.7071 * v(y)))
bp2 p2 vss v = 1.2 - 0.3 * tanh(4 * v(y))
bn2 n2 vss v = 1.2 + 0.3 * tanh(4 * v(y))
bp3 p3 vss v = 1.2 - 0.3 * tanh(4 * (0.7071 * v(x) + 0.7071 * v(y)))
bn3 n3 vss v = 1.2 + 0.3 * tanh(4 * (0.7071 * v(x) + 0.7071 * v(y)))
.ends ring_beh
