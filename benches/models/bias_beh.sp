* Behavioural bias: two 10 uA copies sourced into the consumers' diodes
.subckt bias_beh vdd vss en ib_lpf ib_v2i
blpf vdd ib_lpf i = 10u / (1 + exp(-40 * (v(en, vss) - 0.9)))
bv2i vdd ib_v2i i = 10u / (1 + exp(-40 * (v(en, vss) - 0.9)))
.ends bias_beh
