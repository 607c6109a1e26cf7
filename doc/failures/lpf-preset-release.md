# lpf: releasing the preset kicks vctrl

When preset falls, the driver and its switches let go of vctrl. In the loop bench's settling run vctrl rose from 851 to 1121 mV within 4 ns at tt, and from 1097 to 1445 mV at slow, then fell back through R3 as the charge spread onto C2 and C1. vcp ended about 50 mV higher at tt (`signoff sim signoff/empress.toml loop --corner tt`, settle.data around the release, schematic).

The charge is about 0.6 pC, judged from the 270 mV peak on C3. That is of the order of the channel and gate charge of the driver's output PMOS (16 units of W 20 / L 1, its gate pulled to vdd at release) and well above what the 20 µm switches hold. Which device dominates has not been simulated.

Not fixed. A release that leaves the filter's charge alone (a driver turned off slowly, or a dummy that takes the charge) is for the lpf to choose. The loop bench keeps the release as it is, together with the detector's enable, and its settling time carries the kick (see the loop settling note).
