# mmd: no operating point at fast, -40 C

The scratch MMD deck found no operating point at ff, 1.89 V, -40 C: gmin stepping and source stepping both failed, and a transient at 3 GHz had not finished after 17 minutes. At tt and ss it converged.

The synchroniser was a plain TSPC flop. With clk low at time zero its output node floats, so rst inside the cells had no defined value and the cells' reset nodes followed it. At -40 C the leakage is too small for gmin to pick a value. Adding `.option rshunt=1e12` made the operating point converge, which confirmed the cause, but it was not kept.

The synchroniser now has a clear device on its output node driven by rst itself, so rst asserts with no clock and releases after the next rising edge of clk. The retimer's evaluate node is cleared by the synchronised reset, so fb is low during reset. With these two devices the operating point converges at ff, 1.89 V, -40 C with no option, and fb has a defined value in reset.

The retimer has since gone (see the note on the first output after release). Every node of every cell is now driven in reset, and fb follows mod0, which the reset holds high, so fb is high in reset and the operating point still needs no clock edge.
