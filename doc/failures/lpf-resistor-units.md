# lpf: preset level 54 % high

The first preset operating point (scratch op deck under `signoff sim`, corner tt) put vctrl at 1.31 V at plev 8 instead of 0.85 V. Two causes added up. The shunt was drawn as two xhigh_po units in parallel with mult=2, but the kit's resistor subcircuit uses mult only for its mismatch term, so the instance had the resistance of one unit (3.1 kOhm, not 1.56 kOhm). The code current units, at W 1 against the 5 um diode, gave 1.58 uA instead of 2 uA through the narrow-width shift.

The shunt is now one resistor and the code units are W 1.26. `make bench-lpf-preset CORNER=tt` gives 851 mV at plev 8.
