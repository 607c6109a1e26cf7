# Loop model: N = 16 locks below the preset window at fast_hot

`make model-crossings`, on the parameter file of fast_hot from before the tail path was scaled, gave this: the cold start at N = 16 kept band 0, whose lock point is 0.410 V, under the window's low end. The level search ended on code 1, 63.1 mV above the lock point, and raised cal_error for the miss. The loop still locked in 21.1 µs and held N × 25 MHz, but the run failed two checks: STATUS showed cal_error, and lock was declared after only 12 cycles in step. The two starts with the divider's release phase at N = 16 failed the STATUS check too. N = 17 to 30 locked with no failed check.

The model bench in `make crossings` on the circuits of commit 07f169f measures its own parameters at fast_hot, from the schematic with the tail path at ten units. There every N from 16 to 30 locks and holds with no failed check. N = 16 still keeps band 0 with its lock point under the window, at 0.405 V, and is released from code 1, 67.9 mV above it, locking in 21.1 µs. Of the twelve extra starts, eleven pass, the release-phase starts at N = 16 among them. The start at N = 16 with node A at vdd locks in 21.1 µs from the same code but ends with STATUS 0x4025 (locked, cal_done and cal_error, band 0, icp 4), so it fails one of its ten checks. No row judges the checks, and the bench's rows are all met at fast_hot (bw 0.735 to 0.796 MHz, lock_time_us 25.34). We did not look further into why this one start raises cal_error and the power-up start from the same code does not.

The cause is band 0's frequency at 0.5 V at fast_hot, 412.4 MHz in the model run's parameters and 411.9 MHz in the bands bench of the same `make crossings`, so N = 16 has no room in the window and the loop pulls vctrl below it. It belongs with the band rows of the ring (band_low is judged at tt, slow and fast, where band 0 runs at 265.6, 201.1 and 384.4 MHz at 0.5 V on the scaled tail path). A lower band 0 at the hot fast corner, by more bank capacitance in band 0 or a smaller I_fix share in the V2I, would bring the lock point back into the window. Not changed here.

The model's ratios figure counts N = 16 at fast_hot as locked and held, which it is.
