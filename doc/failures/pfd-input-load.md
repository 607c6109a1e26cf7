# pfd: 9 ps offset from unequal loads on ref and fb

A version of the new late flag clocked both late flops from ref: an inverter on ref fed the lag delay and the lead flop's clock, and fb drove only x2. The extra inverter slowed the ref edge. At tt with 15 fF on each output the zero-error widths were 317.9 ps for up and 326.5 ps for dn, and the same netlist with a matching inverter hung on fb gave 320.3 and 321.5 ps, which located the cause. Both were runs of a short probe deck (20 ns reference period) through `signoff sim` at tt.

Fix: the lag flop x3 is clocked by fb and the lead flop x4 by ref, both as dfrtp without an inverter. ref and fb now each drive two flop clock pins. `make bench-pfd-timing CORNER=tt`, with the pump as load, gives up_0_ps = 326.4 and dn_0_ps = 322.8. The 3.6 ps left come from the pump, whose drivers on up and upb (W 6 / 6) load the detector about four times more than those on dn and dnb.
