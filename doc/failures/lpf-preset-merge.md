# Preset bench: both sides of a merge left in the deck

The preset deck held both sides of a conflicted merge, with the conflict markers, in its level and strength instances. One side tied node A to vctrl, as a mismatch sample had needed, but gave the bias six pins, with the pump reference output that the V2I's replica has since replaced. The other side had the five-pin bias and no tie. The deck could not run: at tt ngspice stopped with too many parameters for subcircuit type bias in xbias1 and xbias2 (`signoff sim` of the deck as it stood at commit a66c98b), so `make bench-lpf-preset` failed and the preset rows of the loop's configuration would have had no figure.

The deck now takes the five-pin bias and ties node A to vctrl in both instances. At tt, slow and fast (`signoff sim signoff/empress.toml preset --corner X`, schematic) every level, error, current and resistance that it prints equals the preset-levels note's table to the digits shown.
