# div23: dynamic nodes lost at fast, 125 C

The first cell had every transistor at L 0.15. A scratch deck of four cells, the retimer and the synchroniser, clocked through two inverters, divided by 31 correctly at ss, 1.71 V, 125 C down to a 50 MHz clock, but at ff, 1.71 V, 125 C it gave no fb edge at all below 200 MHz (failed at 140, 100 and 50 MHz).

The waveforms of the last two cells showed the cause. With the clock high for 20 to 40 ns, the evaluate node of a cell rose from 0 V to 0.5 V through its off precharge PMOS, and the stage-1 node rose the same way through its off clock PMOS, so the evaluate stage discharged. The cell clock, then a dynamic node, floated up from 0 V to 0.37 V. An operating-point check of single devices at ff 125 C gave the reason: pfet_01v8 off current is 133 nA/um at L 0.15 and 0.95 nA/um at L 0.2 (with 27 % less on current), while nfet_01v8 at L 0.15 leaks 0.17 nA/um.

Attempts, same deck, ff, 1.71 V, 125 C, ratio 31:

| change | result |
|---|---|
| all L 0.15 | fails at 140 MHz, works at 200 MHz |
| pfet_01v8_hvt for the clock and precharge PMOS | divides by 15 at 100 and 50 MHz |
| every clocked-stage PMOS at L 0.2 | divides by 31 at 100, 50 and 20 MHz |

Every PMOS in a clocked stage of div23, the MMD flops and the divide-by-8 of outbuf is now L 0.2. The fmax bench checks 100, 50 and 20 MHz at every corner it runs (fmin_mhz).
