# Tuning device out of saturation at the top of the window

A native tuning device (nfet_03v3_nvt) is needed so that it still conducts at vctrl = 0.5 V at slow_cold, where an lvt device needs 0.55 to 0.65 V of Vgs. With its drain on a PMOS diode, as first drawn, its source followed vctrl within 0.1 V while the diode held the drain near 1.05 V. In a DC sweep at tt the tuning current stopped growing above vctrl = 1.0 V.

The drain is now held about 0.3 V under vdd by a sense loop (PS senses the current, PCG holds tune_top against pbias, and the fixed current flows through PCG into sense). A first loop of that kind placed at the bottom of R_v2i, with its current source mirrored from the output, latched with 1.4 mA of itail in the same sweep, because that source formed positive feedback. The loop at the top has its bias from a separate PMOS diode (PB).
