# lpf: preset level spread over mismatch

The first replica driver met every corner with code 8 within 4 mV, but 40 mismatch samples of `lpf_preset` at tt (`signoff sim benches/lpf.toml preset --samples 40 -j 2`) gave a sigma of 10.8 mV at code 8, so three sigma passed the 30 mV that the code map allows. A shorter deck that prints only code 8 and splits the error into the amplifier (r against the tap), the replica (vctrl against r) and the string (the tap against its ideal) showed where it came from. Each attempt below is that deck, 40 samples at tt, schematic:

| attempt | change | code 8 sigma | amplifier | replica | string |
|---|---|---|---|---|---|
| 0 | replica one unit into 16 RSH units, pair W 10 / L 0.5, mirror W 2 / L 1 | 10.8 mV | 6.2 mV | 9.3 mV | 1.0 mV |
| 1 | replica two units into eight RSH units | 8.8 mV | 6.0 mV | 7.9 mV | 1.1 mV |
| 2 | and RSH as 2 x 2 units | 6.9 mV | 5.6 mV | 6.6 mV | 1.1 mV |
| 3 | RSH as 4 x 4 units, pair of four units, mirror W 8 / L 4, top sources W 20 / L 2, driver and replica at W 40 / L 2 | 4.0 mV | 3.3 mV | 3.7 mV | 1.0 mV |

Attempt 3 was not kept. Its large gates slowed the servo's start: `make bench-lpf-powerup CORNER=slow_cold` gave 1444 ns, and with the top sources back at W 10 / L 1 and a 60 uA tail still 1050 ns, and 734 ns at tt against 637 ns for the old design. The wider driver also put 45 fF more at vctrl. The design keeps the driver at W 20 / L 1 with the rest of attempt 3, which gives 6.1 mV (amplifier 3.3 mV, replica 6.1 mV) and 622 ns at tt. The figure for the design as built is in the preset note, from the preset bench itself.

The replica's spread is now set by the PMOS ratio between the driver and the replica. Larger units would halve it, at the price of the powerup time above.
