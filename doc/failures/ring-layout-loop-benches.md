# Loop benches on the drawn ring

Once the ring's schematic lost its wire loads, the loop's configuration had two choices, and each broke a bench in runs at one corner:

- Without the ring's layout key, the bands bench runs the schematic with no wiring at all. At slow it stopped with a zero time step (`signoff sim signoff/empress.toml bands --corner slow`): its first measuring run was too short for rise 30 and every later guess came from that run. At fast it gave band_low 397.2 MHz, 0.7 % under the row's 400 MHz.
- With the key, the bands bench meets every band row on the extracted ring (table below), and so does the gain window, but the model bench stops at once (`signoff sim signoff/empress.toml model --corner tt`): benches/noise.py copies the ring's tail diode and tail by their schematic names (xmd, xmtail0) and sorts the held ring's device noise by name, and extraction renumbers every device. In the pump bench at tt, mismatch sample 4 measured band 4 at 649.35 MHz at the low control voltage and 313.29 MHz at the high one, so that sample gave no figure. Its low run had started on the V2I's false point below vss (xv2i.tune_src at -46.6 V, itail at 1.13 V), which the pump bench's ring runs do not guard against.

| extracted ring (`signoff sim signoff/empress.toml bands`, `gain`) | tt | slow | fast |
|---|---|---|---|
| fmin_mhz, fmax_mhz, overlap_pct | 245.4, 977.6, 15.68 | 187.2, 769.3, 10.21 | 351.2, 1289.0, 17.56 |
| Kvco/f of bands 0, 8, 15 | 0.387, 0.366, 0.355 /V | 0.336, 0.324, 0.292 /V | 0.402, 0.377, 0.364 /V |
| gain_ratio min, max | 0.990, 1.019 | 0.786, 0.873 | 1.097, 1.134 |

With the noise script's change below, the model bench at tt meets every row it judges on the extracted ring (`signoff sim signoff/empress.toml model --corner tt`): bw_min_mhz 1.046, bw_max_mhz 1.148, peaking_db 0.87, 15 ratios, jitter_ps 10.43 (model, estimate), lock_time_us 24.02. The whole loop at tt (`signoff sim signoff/empress.toml loop --corner tt`) keeps band 13 at N = 30 with its lock at 0.985 V, and its 32 transistor cycles meet their rows (count 30 in every cycle, correction_sign +1, cycles_walk_ps 12.3, model agreement 9.87 %), but the settling run, started 13.4 mV above the lock point from code 11, had not settled when it ended at 11.96 us, so lock_typical, lock_corners and phase_error have no figure there. On the schematic with its wire loads it settled in 7.28 us.

The configuration keeps the key, which the plan asks for a drawn block. The noise script now finds the ring's tail diode and tails by their connections (gate on itail, drain on itail or on a stage's tail node), copies a device drawn as several fingers as one finger times their count, and adds the fingers' noise into the schematic device's name, so that the model bench can run on the extraction. The pump sample's false point stays open with the V2I's other false points.
