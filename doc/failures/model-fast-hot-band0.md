# Loop model: N = 16 locks below the preset window at fast_hot

At fast_hot (`make model-crossings`, model on the committed parameter file) the cold start at N = 16 keeps band 0, whose lock point is 0.410 V, under the window's low end. The level search ends on code 1, 63.1 mV above the lock point, and raises cal_error for the miss. The loop still locks in 21.1 µs and holds N × 25 MHz, but the run fails two checks: STATUS shows cal_error, and lock is declared after only 12 cycles in step. The two starts with the divider's release phase at N = 16 fail the STATUS check too. N = 17 to 30 lock with no failed check.

The cause is band 0's frequency at 0.5 V at fast_hot, 411.9 MHz in the parameter file, so N = 16 has no room in the window and the loop pulls vctrl below it. It belongs with the band rows of the ring (band_low is judged at tt, slow and fast, where band 0 runs at 265.4, 201.1 and 383.8 MHz at 0.5 V). A lower band 0 at the hot fast corner, by more bank capacitance in band 0 or a smaller I_fix share in the V2I, would bring the lock point back into the window. Not changed here.

The model's ratios figure counts N = 16 at fast_hot as locked and held, which it is, with cal_error raised.
