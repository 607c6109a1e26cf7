* Sources and nodes of the bands deck around a ring of known frequency
* f = f0 * g(band) * exp(slope * (vset - 0.5)), where g(band) and slope come from .params
* g0 to g15 and slope. p3 and n3 swing 0.4 V about 0.9 V and vring draws 1.8 mA.
vaux vdd 0 1.8
vring vdd_ring 0 1.8
rring vdd_ring 0 1k
vset vset 0 0.85
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
bcode code 0 v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/1.8
bfreq freq 0 v = {f0}*pwl(v(code), 0,{g0}, 1,{g1}, 2,{g2}, 3,{g3}, 4,{g4}, 5,{g5}, 6,{g6}, 7,{g7},
+ 8,{g8}, 9,{g9}, 10,{g10}, 11,{g11}, 12,{g12}, 13,{g13}, 14,{g14}, 15,{g15})*exp({slope}*(v(vset) - 0.5))
bp p3 0 v = 0.9 + 0.4*sin(2*pi*v(freq)*time)
bn n3 0 v = 0.9 - 0.4*sin(2*pi*v(freq)*time)
