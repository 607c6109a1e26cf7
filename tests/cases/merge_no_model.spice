* amp, extracted by Magic
.subckt amp vdd vss in out
X0 out in
Cw0 out vss 1.5e-15
.ends amp
