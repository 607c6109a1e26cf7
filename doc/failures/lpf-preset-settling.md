# lpf: preset settling after power-up

`make bench-lpf-powerup CORNER=slow_cold` first gave t_vctrl_5mv_ns = 1326, over the 1300 ns allowed. The PMOS gate of the multiplier's sources (pg, about 13 pF of gates) was pulled down from vdd by 10 uA and took until 2.8 us to settle. While it settled node B rose, and C1 carried that step into node A and through the driver into vctrl (11 mV at 2.3 us at tt).

An RC filter between ib and the NMOS cascode gate was tried first, on the idea that cascode kicks disturbed ib. It made things slower (900 ns at tt) and was removed.

The reference into the PMOS diode was raised to 40 uA (PD made of 20 short units) and the cascode bias branch to 10 uA. The same bench now gives 637 ns at tt and 780 ns at slow_cold.
