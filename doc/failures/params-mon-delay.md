# params: mon's lag read across a ring period

The parameter script measures the output buffer's clk and mon delays behind the ring in each ring run. mon lags the ring by 0.7 to 1.5 ns, which is more than a period of the fast bands, so only the slowest run's figure is used.

## Symptom

`make params CORNER=fast_hot` stopped with "an edge lags its source by a period or more" in the run of band 14 at vctrl 0.85 V (1273 MHz, a mean period of 785.2 ps). One mon edge there fell 785.3 ps after the last ring edge, a little more than the mean period, because the ring's period drifts by a fraction of a picosecond over the run. The script measured mon's lag in every run and held each against its mean period, although it uses none of them but the slowest.

## Fix

The ring run now keeps the ring and mon edges, and mon's lag is measured once, in the slowest run that has a mon edge, where it must be under half a period. At fast_hot that is band 0 at 0.5 V (411.9 MHz), which gives 834 ps. At the other four corners the figures are those of the old measurement, because the slowest run was used there as well. Unit tests cover a 1.6 ns lag at 300 MHz and 1.3 GHz in both orders, a lag over half a period, and runs without a mon edge.
