# lpf: releasing the preset kicks vctrl

When preset fell, the driver and its switches let go of vctrl. In the loop bench's settling run vctrl rose from 851 to 1121 mV within 4 ns at tt, and from 1097 to 1445 mV at slow, then fell back through R3 as the charge spread onto C2 and C1 (`signoff sim signoff/empress.toml loop --corner tt`, settle.data around the release, schematic).

## Bench

The release bench (`make bench-lpf-release CORNER=X`, benches/lpf_release.sp) holds the filter at code 8 as it sits in the loop. The pump is idle on vcp, the detector's en rises on the edge that releases the preset, the V2I loads vctrl, and preset, en and boost come from kit flip-flops on a 25 MHz reference through kit buffers. A twin filter takes a known 0.5 pC at vcp from the same edge, and the step left 1 µs after the release is read against it as the pump charge that would leave the same step (release_charge_pc). The area of vctrl's departure from the level over the same microsecond (release_area_mv_ns) is what the oscillator turns into phase. A third filter keeps boost high through the preset and lets it fall alone 2 µs later.

With the lpf as it was (commit 17a0ed3's lpf under this bench, schematic):

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| release_peak_mv | +284.5 | +263.4 | +333.0 | +268.6 | +349.9 |
| release_step_mv (200 ns) | 4.06 | 6.26 | 3.27 | 6.14 | 3.70 |
| release_step_vcp_mv (200 ns) | 3.48 | 4.88 | 3.06 | 4.84 | 3.46 |
| release_step_1us_mv | 2.01 | 1.86 | 2.43 | 1.90 | 2.78 |
| release_step_vcp_1us_mv | 2.01 | 1.85 | 2.43 | 1.90 | 2.77 |
| release_charge_pc | 0.86 | 0.89 | 0.92 | 0.91 | 1.05 |
| release_area_mv_ns | 10842 | 12333 | 10367 | 12414 | 11646 |

With the pump idle the filter keeps only about 2 mV of the kick, because the multiplier absorbs the charge into 16 C1. In the loop the harm is the peak itself, which moves the oscillator by about 10 % for a few nanoseconds and turns into a phase error that the pump then has to take out.

## Cause

A copy of the bench's first filter with the driver's and MSH's drain currents saved (tt, schematic) shows the order of events. MSH opens about 0.3 ns after the edge, so RSH stops sinking, while pdg, pulled up by a 1 µm PMOS against the driver's 16 gates, needs about 5 ns to turn the driver off. In that time the driver delivers 0.87 pC, of which MSH took 0.06 pC before it opened. The other 0.81 pC lands on C3 (2.2 pF) and agrees with the 0.86 pC that the bench reads from the step. With the driver cut off from vctrl (attempt 2 below) the peak falls to about 11 mV, so the node A switches, the mirror output switch and the servo carry less than 5 % of the charge.

## Attempts

Attempts 1 to 4 were run on the bench's first filter alone for 1.2 µs (same edge, loads and measurement), with the lpf netlist changed as described. The peak is the larger departure from the level, with its sign.

| attempt | change | peak | step at 200 ns | step at 1 µs |
|---|---|---|---|---|
| 1 | MPOFF W 1 to W 20, so the driver turns off faster | +77.9 mV at tt | 1.19 mV | 0.34 mV |
| 2 | the driver and RSH on their own node, drv, joined to vctrl by a transmission gate (NMOS W 40, PMOS W 80, L 0.15) that opens on the edge itself | -11.1 mV at tt, -8.9 mV at slow, +31.3 mV at fast_hot | 1.78, 2.90, 2.00 mV | 0.22, 0.35, 0.63 mV |
| 3 | as 2, with MSH opening after a kit delay cell and MPOFF at W 4 | -11.8 mV at tt, -12.7 mV at fast_hot | 0.24, 0.11 mV | -0.18, -0.20 mV |
| 4 | as 3, with the NMOS of the gate lvt and W 80, and the node A switches opening after the delay cell | -15.0, -14.3, -15.2, -13.4, -18.9 mV at tt, slow, fast, slow_cold, fast_hot | -0.08 to 0.31 mV | -0.18 to -0.33 mV |

Attempt 1 met the step but not the peak. In attempt 2, at fast_hot, the driver's gate kept rising after the gate had opened and coupled drv to 1.85 V, 0.14 V above vdd. The PMOS of the gate then conducted from drv into vctrl for about 10 ns. In attempt 3, RSH holds drv for the delay cell's 0.9 ns (0.87 ns at fast_hot, 0.91 ns at slow_cold) while the wider MPOFF pulls pdg up, so what the driver still delivers lifts drv from near its level and not from vdd. drv was left at 0.66 to 0.88 V in attempts 3 and 4, where neither device of the gate conducts. With a standard NMOS the gate added 156 Ω at slow and put Rout at 1920 Ω (`lpf_preset` on that netlist), too close to the 2 kΩ of the preset figures. The lvt NMOS at W 80 brought it to 1820 Ω, but its gate overlap doubled the dip at the edge to -33 mV at fast, and opening node A's switches one delay later brought that back to -15 mV.

## Fix

The design keeps attempt 4. MDVN (lvt, W 80) and MDVP (W 80) join drv to vctrl and open on preset itself, MDVP through its own inverter. MSH and the node A switches follow through a kit delay cell (dlygate4sd3_1), and MPOFF is W 4. The switches take vctrl's 166 fF of driver drain and RSH with them, so C3 grew from 22.93 µm to 23.82 µm units, and an AC deck that drives vctrl with vcp held gives 2474.1 fF against 2473.4 fF before (`signoff sim`, tt, schematic).

`make bench-lpf-release CORNER=X`, schematic:

| figure | tt | slow | fast | slow_cold | fast_hot | aim |
|---|---|---|---|---|---|---|
| release_peak_mv | -14.76 | -13.91 | -15.02 | -13.26 | -18.88 | under 50 |
| release_step_mv (200 ns) | 0.108 | 0.296 | -0.088 | 0.155 | -0.044 | |
| release_step_vcp_mv (200 ns) | 0.037 | 0.204 | -0.127 | 0.108 | -0.094 | |
| release_step_1us_mv | -0.274 | -0.266 | -0.319 | -0.180 | -0.334 | under 5 |
| release_step_vcp_1us_mv | -0.275 | -0.264 | -0.319 | -0.180 | -0.333 | |
| release_charge_pc | -0.117 | -0.128 | -0.121 | -0.086 | -0.126 | |
| release_area_mv_ns | -581 | -610 | -580 | -544 | -592 | |

What is left is the gate overlap of MDVN and MAVN, whose gates fall before MDVP's and MAVP's rise, and the mirror output's jump from node B to node A. MDVP's gate crosses half the supply 0.40 to 0.52 ns after preset, and an inv_8 in place of the inv_2 took the dip at fast_hot only from -18.4 to -14.8 mV (the bench's first filter alone), so the small inverter stays. The dip decays over about 50 ns as node A and C2 share it, and the area is now about a twentieth of what it was. At tt's 0.343 /V, the 10842 mV·ns before were 3.7 ns of phase over the microsecond, and the -581 mV·ns now are 0.2 ns, against the 1 ns error that the loop's settling run starts with.

The gate was resized later for the preset's output resistance, to an lvt MDVN of W 40 and an lvt MDVP of W 80, L 0.35, with C3 units of 23.97 µm. The same bench then gives a release_peak_mv of -8.2 to -10.3 mV and a release_step_1us_mv of -0.14 to -0.18 mV at the five corners (see the failure note on the release gate's resistance, Fix).

The preset levels, the driver's strength, power-up and the other lpf benches with this fix are in the preset levels note. Boost's fall still steps vctrl by 78 to 131 mV in the same bench, for a different reason (see the boost note).
