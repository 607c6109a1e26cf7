# v2i: current without bias at fast_hot

The V2I bench's case with no bias (`make crossings` on the circuits of commit 07f169f, schematic with wire loads, bias en low and preset low) gives ioff_ua = 1545 µA at fast_hot, more than itail at the preset there (1415 µA). The other crossings give 1.6e-5, 0.40 and 1.4e-4 µA. The earlier crossing run, on the V2I before its tail path was scaled to ten units, gave 2.26 µA at fast_hot. No row judges the case, so the run passed, but a disabled clock generator at that corner would draw about 1.5 mA in the ring.

## Cause

This is the fault of the note 'Full current into the ring without bias', back at the hot fast corner. With the bias off, ib_v2i is held only by the bias's leakage (ib_off_na 23.7 nA at fast_hot) against the V2I's input diode, so it settles at 0.30 V, and ibf follows it. The I_fix sinks MFX (lvt) and MFR now have ten units each, and at 125 °C and ff they conduct enough at 0.30 V to pull sense down against the pull-up MPU, which was left at one unit. sense sits at 1.21 V, so PS and PO are on.

An operating point of the bench's no-bias case at fast_hot, run in ngspice on a scratch copy of the signoff deck, gives:

| deck | itail (µA) | sense (V) | ib_v2i (V) |
|---|---|---|---|
| as committed | 1545.4 | 1.211 | 0.303 |
| without the node sets, or with sense set to vdd | 1545.4 | 1.211 | 0.303 |
| MPU at ten units (scratch netlist) | 22.6 | 1.608 | 0.303 |

The point does not depend on the node sets, so it is the circuit's own point and not a false one.

## Fix

Not changed here. MPU at ten units brings itail down to 22.6 µA, ten times the first cut's figure, and its effect on the V2I in use has not been run. A fix that also holds at 125 °C should keep ibf at vss while the bias is off (a pull-down on ib_v2i switched by en), so that no I_fix device is left in weak inversion. Either change must be run at every corner with the V2I bench and the gain bench, since MPU loads sense and ibf in operation.
