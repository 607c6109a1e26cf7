# Full current into the ring without bias

With en low on the bias, the native I_fix device still conducted at zero gate voltage, pulled the sense node down and turned PS and PO fully on. A DC operating point with en = 0 gave itail between 0.12 and 1.5 mA over tt, slow, slow_cold, fast and fast_hot, so a disabled clock generator would burn several milliamperes in the ring.

I_fix now comes from lvt and regular devices that are off without bias, and a long PMOS (MPU, W 0.42, L 8, gate on ibf) pulls sense to vdd when ib is absent. It stays off in use: itail moved by under 0.1 % with it. `make bench-ring-v2i CORNER=tt` now gives ioff_ua = 0.00035.
