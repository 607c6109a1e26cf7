# lpf: boost's fall steps vctrl down

In the first build boost was held high through the preset, the release and the first acquisition window. In the loop bench, with that sequence, vctrl went from 959 to 922 mV when boost fell at 1.28 µs (tt, see the loop settling note). The release bench then let boost fall alone, 2 µs after the preset's release, with the pump idle. vctrl fell within about 100 ns and stayed down (`make bench-lpf-release CORNER=X`, schematic, with the release switches):

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| boost_step_mv (200 ns) | -95.9 | -112.6 | -86.9 | -74.7 | -129.9 |
| boost_step_1us_mv | -97.8 | -117.4 | -87.5 | -78.2 | -130.7 |
| node B, 1 µs after (boost_b_step_1us_mv) | -77.9 | -96.8 | -66.8 | -62.9 | -103.1 |

The release switches did not change it. Before them the same bench gave -97.8, -117.4, -87.5, -78.2 and -130.7 mV at 1 µs.

## Cause

Boost raises Ib and the matched source fourfold, so M1, a diode, runs at four times its lock current and node B sits higher by the difference in M1's gate voltage. When boost falls, node B falls to its lock value. C1 holds the voltage between node A and node B, so node A follows node B down, and the filter settles with vcp and vctrl at node A's new level. The further 15 to 28 mV comes from the transition itself. The matched source drops to a quarter at once, while M2 keeps sinking the old current until node B has fallen, and that difference is taken from node A.

This is not charge from a switch, so a slower or ordered turn-off of the boost units cannot remove it. At the oscillator's 0.343 /V at tt, the step moves the frequency by about 3 %, which the loop must then pull back.

## Holding node B, not built

Node B stays put only if M1 and M2 keep their current density through boost. That means switching three more M1 units and 45 more M2 units (W 20, L 4) in with boost, beside the 45 matched source units that boost already adds, so that the mirror's ratio stays 15. The M2 units alone are about 3600 µm², a little under a third of C1's area. Their gates would also sit on node B, and with C1 halved that raises R_mult and with it the mismatch offset past ±250 ps (design review, finding 40). This was not built.

## Fix: boost ends before the release

pll_ctrl now drops boost on the reference edge that ends the preset code search (the end of the preset itself under a band override), and releases the loop BOOST_SETTLE_CYCLES reference cycles later. Meanwhile the preset driver still holds node A and vctrl, so node B alone falls to its unboosted level, and node A is freed once it has settled. Boost no longer changes in acquisition, in lock or on the time-out.

Node B's fall is slowest at slow, with a time constant of about 140 ns. Part of what it has left at the release passes to vctrl directly, and part shows as node A still short of the preset level, because the driver is still making up the charge that node B's fall takes through C1. The two add to about 2.2 times what is left on node B.

### The wait

The wait was chosen from a copy of the release bench, not committed, with seven boost cases beside one plain release, each case ending boost a different number of cycles before the same release (`signoff sim` at each corner on the netlists of commit a57d2bd, schematic). boost_step_mv, 200 ns after the release, against the cycles from boost's fall to the release:

| cycles | 6 | 8 | 10 | 12 | 14 | 16 | 20 |
|---|---|---|---|---|---|---|---|
| tt | -7.60 | -3.55 | -1.66 | -0.78 | -0.37 | -0.17 | -0.04 |
| slow | -16.16 | -9.08 | -5.12 | -2.90 | -1.64 | -0.93 | -0.30 |
| fast | -2.90 | -1.03 | -0.36 | -0.13 | -0.05 | -0.02 | -0.00 |
| slow_cold | -11.37 | -6.57 | -3.82 | -2.23 | -1.30 | -0.76 | -0.26 |
| fast_hot | -5.46 | -2.06 | -0.78 | -0.30 | -0.11 | -0.04 | -0.01 |

We kept 16 cycles, which leaves at most 0.95 mV at slow, a fifth of the 5 mV limit. 14 cycles would leave 1.64 mV, and each cycle costs 40 ns of cold start. Against the first build the release comes 14 cycles later, 0.56 µs.

### As built

`signoff sim signoff/empress.toml release --corner X` at tt, slow and fast, and `signoff sim benches/lpf.toml release --corner X` at slow_cold and fast_hot, on the circuits and benches of commit a10486f (schematic). The boost figures are the boost case less the plain release at the same moment. boost_step_mv and boost_step_1us_mv are judged by the rows boost_step and boost_step_1us (at most 5 mV either way), which are met at tt, slow and fast.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| boost_step_mv (200 ns after the release) | -0.172 | -0.931 | -0.016 | -0.763 | -0.043 |
| boost_step_1us_mv | -0.174 | -0.954 | -0.016 | -0.785 | -0.043 |
| node B left at the release (boost_b_left_mv) | 0.079 | 0.418 | 0.008 | 0.331 | 0.019 |
| vctrl short of the plain case before the release (boost_before_mv) | -0.071 | -0.405 | -0.006 | -0.286 | -0.018 |
| release_step_mv of the plain case | 0.270 | 0.546 | 0.074 | 0.237 | 0.188 |

With C1, C2 and C3 halved (18, 4 and 2 units to 9, 2 and 1, on a copy of the schematic that is not committed), the same bench gives boost_step_mv of -0.0015, -0.021, -0.00005, -0.021 and -0.0001 mV at tt, slow, fast, slow_cold and fast_hot, and boost_step_1us_mv within 0.0002 mV of those. Node B's fall is faster there, because C1 is most of node B's load. With R1 cut as well, `signoff sim benches/lpf.toml release --corner X` at slow_cold and fast_hot gave boost_step_mv -0.021 and -0.0001 mV, boost_step_1us_mv -0.021 and -0.0001 mV, and release_step_mv 0.139 and -0.0003 mV; the rows at tt, slow and fast are in the README's CI run.

### Acquisition without boost

After the code search the release lies within about 50 mV of the lock point (half a code step and one count of the 64-cycle window at N = 16). The lpf pulse bench has a case for it at slow_cold, where the unboosted class-A limit is lowest. Two filters with boost low are each closed in a loop of behavioural detector, pump and oscillator, released 50 mV above and 50 mV below their lock point, at 1.3 times the nominal loop gain. The current through R is read from the resistor's head, and node B's share is M1's largest change from its rest current, over that rest current. M1 cuts off at 100 % in the direction that pulls vctrl down.

`signoff sim benches/lpf.toml pulse --corner slow_cold` on the circuits and bench of commit 9717e35 (schematic, detector, pump and oscillator behavioural), and the same bench with C1, C2 and C3 halved on the uncommitted copy:

| figure | filter as built | C1, C2 and C3 halved | halved, R1 cut to the plan's R |
|---|---|---|---|
| class-A limit, what M1 and the x15 mirror carry at rest (acq_limit_ua) | 17.79 µA | 17.79 µA | 17.79 µA |
| current through R, largest mean over a reference cycle, vctrl pulled down and up (acq_ir_peak_down_ua, acq_ir_peak_up_ua) | 9.76, 11.63 µA | 8.05, 9.94 µA | 8.83, 10.74 µA |
| current through R, largest at any moment (acq_ir_max_down_ua, acq_ir_max_up_ua) | 28.0, 29.8 µA | 35.1, 39.3 µA | 45.2, 48.9 µA |
| node B's share with vctrl pulled down (acq_b_share_down_pct), M1 off at 100 % | 62.8 % | 57.5 % | 62.2 % |
| node B's share with vctrl pulled up (acq_b_share_up_pct), no limit that way | 102.4 % | 104.5 % | 122.7 % |
| node B's largest departure, down and up (acq_b_exc_down_mv, acq_b_exc_up_mv) | 35.8, 28.0 mV | 31.1, 28.3 mV | 35.1, 31.9 mV |
| vctrl at 18 µs, against lock points of 800 and 900 mV | 800.5, 899.4 mV | 800.4, 900.5 mV | 800.4, 900.4 mV |

The last column is the same bench on the committed filter after R1 was cut so that R is the plan's 4 kΩ again (the note on the gain after halving C1), on the circuits of the commit that records these notes, run once at slow_cold. The cycle means, 8.1 to 11.6 µA, agree with the 9 to 12 µA of the plan's estimate and stay under the limit, and M1 keeps at least 37 % of its rest current in the direction that can cut it off. The same run prints node B's share of the bench's 230 µA pulses, which are far over the limit: with boost low M1 is cut off (100 %) by the 1 µs pulse that pulls vctrl down and nearly so by the 10 ns one (97.6 %), and with boost high 99.999 % and 78.2 %. Halving the capacitors gives 100 % and 99.6 % with boost low.

Acquisition therefore needs no boost at slow_cold. The pulses' instantaneous current through R goes over the limit, but node B's capacitance takes those spikes and M1 stays on.

On copies of the deck that change only the longest time step (not committed), 2 ns moved the acquisition figures by up to 10 % against 0.5 ns (with vctrl pulled down, 10.59 µA for 9.76 µA and 66.4 % for 62.8 %), and 0.2 ns by up to 3 % (9.97 µA and 63.5 %), so the bench runs at 0.5 ns.

### The model

`model/lpf.sv` holds node B at rest while the preset is on, so boost's fall moves no state there, and after the release it runs with the unboosted gm and class-A limit. It leaves out the residue of node B's fall, under 1 mV on vctrl.

The model bench's cold starts on the committed parameter files (`python3 benches/characterise.py model --params tests/cases/params_X.txt --vdd V` for tt, slow and fast, and `make model-crossings`, no block runs) lock and hold in all 27 starts at each corner, with no failed check:

| lock_time_us, worst of 27 starts | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| boost into acquisition (commit a57d2bd) | 24.02 | 25.34 | 24.02 | 24.02 | 25.34 |
| boost ended 16 cycles before the release (commit a10486f) | 24.58 | 24.58 | 24.58 | 24.58 | 24.58 |

The release comes 0.56 µs later, and at slow and fast_hot the start that needed one more window before now locks a window earlier. The bandwidth and peaking do not change, because the bands and codes kept do not. The logic bench (`python3 benches/logic.py`, commit a10486f) ends with 0 failures in 24 cases and no latch, and its cold starts and band-boundary cases lock in 19.98 to 23.26 µs.
