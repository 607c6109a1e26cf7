# empress-tick

empress-tick is an integer-N clock generator IP on SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 °C. It multiplies a 25 MHz reference by N = 16 to 30 to give 400 to 750 MHz. The main capacitor of its loop filter is a capacitance multiplier, so the filter is small, and a divide-by-8 tap feeds a frequency monitor so that the chip can report its own output frequency.

The analog loop is built as first-cut transistors: every leaf block is an xschem schematic with the reasons for its sizes beside its devices, and the level above (the MMD and the core) is hand-written SPICE. The ring oscillator and its band bank are drawn in Magic by a short script, and every bench simulates their extraction; the other blocks are simulated from their schematics. The logic (pll_ctrl) is synthesisable SystemVerilog, and it is closed around real-number SystemVerilog models of every block, fitted at each corner, in a self-checking bench. The logic's pass through the stock OpenROAD flow and the datasheet are not built yet.

```
           ┌──────────────────────── pll_ctrl (ref_clk domain): sequencer, band and preset code search, pump table, ───────────┐
           │                         lock detector, relock, self-test monitor, registers                                      │
           │ bias_en    pfd_en  late      icp[3:0]   preset, boost, plev[3:0]       band[3:0]                  mon ▲  div_rst │
           ▼              ▼      ▲          ▼                  ▼                       ▼                            │    ▼     │
 ref ──►┌──────┐ ref ►┌─────┐ up,dn ┌────┐ vcp ┌─────────────────────┐ vctrl ┌─────┐ itail ┌────────────────┐ p3,n3 ┌────────┐── clk_out
        │ bias │      │ pfd ├──────►│ cp ├────►│ lpf: R, C x16, C2,  ├──────►│ v2i ├──────►│ ring: 4 stages,├──────►│ outbuf │── mon (clk / 8)
        └──┬───┘ fb ─►└─────┘       └─▲──┘     │ R3-C3, preset drive │       └──┬──┘       │ 4-bit MIM bank │       └───┬────┘
           │ ib_lpf, ib_v2i           │ iref   └─────────────────────┘          │ iref     └────────────────┘           │ clk
           └──────────────────────────┼────────────────────────────────────────►│                                       │
                                      └─────────────────────────────────────────┘                                       │
   fb ◄──── mmd: four 2/3 cells (div23), ratio r[3:0] = N - 16, reset div_rst, first fb edge N clock edges after release ◄┘
```

The pump's reference (iref) is a replica of the V2I's tail current, so the loop gain Icp · R · Kvco/f is a ratio, and the pump code per band comes from the table in `rtl/pll_ctrl_pkg.sv`. The preset levels are taps of a resistor string across vdd. The logic's registers, sequencer and lock rules are described in `rtl/README.md`.

## Results

Every row of the specification that is not met, and every part not yet built, stands with its reason in `signoff/pending`, which CI prints. The figures below come from transistors: the ring as extracted from its layout (Magic, capacitance only) and the other blocks as schematics, unless marked model. signoff's table calls every such run schematic, because only the ring is drawn. Each figure names the row that judges it. Unless a line names another run, every figure is from one `.ci/run` on a clean clone of commit 44cda31 with an empty HOME, read from signoff's `build/signoff/empress/spec/values.csv`, `build/signoff/ring/` and the benches' logs. That run ended SIGNOFF OPEN for both configurations with every failing row in `signoff/pending` and all three planted faults caught, in 30.8 minutes of wall time and 9,727 CPU-seconds (162 CPU-minutes) on this machine's eight cores. A later run of the same circuits and benches took 216 CPU-minutes, over the project's 200, because this machine's speed moves from run to run (under 'CI time' below, and ci-cpu-budget in `signoff/pending`).

| figure | value at tt / slow / fast | limit | bench and row | kind |
|---|---|---|---|---|
| lowest frequency, band 0 (fmin) | 245.4 / 187.2 / 351.2 MHz | under 400 MHz | bands; band_low | extracted ring |
| highest frequency, band 15 (fmax) | 977.7 / 769.3 / 1289.2 MHz | over 750 MHz | bands; band_high | extracted ring |
| least band overlap | 15.67 / 10.21 / 17.56 % | at least 5 % | bands; band_overlap | extracted ring |
| band 15 at vctrl 1.2 V through the V2I (fmax_mhz) | 977.7 / 769.2 / 1289.0 MHz | over 750 MHz | ring (`signoff/ring.toml`); ring_band_high, pending as a tool row, judged by `benches/extracted.py` | extracted ring, V2I and bias schematic |
| the ring's area and wiring (ring.area_um2, ring.wiring_fF) | 22210 µm², 1087 fF | no row | `signoff/ring.toml`, lvs and pex; DRC no error, LVS 131 devices and 15 ports match | layout |
| loop filter: MIM area of C1, C2 and C3 (units x W x L), and R at 1 MHz | 8,518 µm² (17,037 µm² before C1, C2 and C3 were halved); R 3.99 / 4.42 / 3.51 kΩ | no row | `doc/failures/lpf-filter-zero.md`; R from the gain bench (r_ohm) | schematic |
| multiplied C1 at 10 kHz (ceff_10k_pf) | 209.7 / 235.5 / 185.4 pF | 160 to 260 pF | multiplier; multiplier_c_eff | schematic |
| loop bandwidth over every band and ratio that the logic keeps (bw_min_mhz to bw_max_mhz) | 1.041 to 1.128 / 0.779 to 0.931 / 1.153 to 1.260 MHz | 0.7 to 1.4 MHz | model; bw_low, bw_high | model on parameters measured at the corner |
| closed-loop peaking (peaking_db) | 1.46 / 1.53 / 1.63 dB | under 2 dB | model; peaking | model |
| settling from ±50 mV to the end of the rule's hold, worst (band, N) kept (settle_bound_us) | 7.00 / 8.04 / 5.72 µs | at most 10 µs | model; settle_bound | model |
| ratios 16 to 30 that lock and hold (ratios) | 15 / 15 / 15 | 15 | model; ratio_coverage | model and RTL |
| cold start to the lock flag, worst of 27 starts (lock_time_us) | 24.58 / 24.58 / 24.58 µs | under 30 µs | model; cold_start | model and RTL |
| integrated jitter at 750 MHz, 10 kHz to 12.5 MHz (jitter_ps) | 9.42 / 9.98 / 8.52 ps | under 15 ps; stretch 12 ps | model; jitter, jitter_stretch | model, estimate from `.noise` and the ring's impulse sensitivity |
| reference spur, nominal, at N = 16 and the table's lowest code, lock at 0.5 V (spur_dbc); the same point over 20 mismatch samples at tt | -100.6 / -98.4 / -90.4 dBc; -76.0 to -52.8 dBc over the 20 samples | under -35 dBc; stretch -40 dBc | pump; ref_spur, ref_spur_stretch judge the nominal runs only, and no row judges the samples' spur | schematic, oscillator fitted to runs of the extracted ring |
| static phase error over 20 mismatch samples at tt, lowest code (phase_error_ps) | -139.4 to +191.7 ps over the 20 samples | within ±250 ps, every sample | pump; phase_error_mismatch | schematic, oscillator fitted to runs of the extracted ring |
| static phase error at the lowest code, no mismatch | 7.49 / 18.41 / -1.52 ps | no row | pump | schematic, oscillator fitted to runs of the extracted ring |
| boost's end, vctrl step at the release and 1 µs on (boost_step_mv, boost_step_1us_mv) | -0.0015 / -0.0206 / -0.0001 mV; -0.0015 / -0.0208 / -0.0001 mV | within ±5 mV | release; boost_step, boost_step_1us | schematic |
| settling from the logic's start code (settle_us) | 4.40 / 3.84 / 3.16 µs, from codes 11 / 14 / 7 (+13.4 / -4.4 / -23.0 mV from the lock point) | settled by 12 µs | loop, settling run | transistors, oscillator fitted to runs of the extracted ring |
| lock wander, last 10 cycles (lock_wander_ps) | 0.097 / 0.435 / 0.038 ps | at most 30 ps | loop; lock_typical, lock_corners | transistors, oscillator fitted to runs of the extracted ring |
| static phase error in lock (phase_error_ps) | -6.10 / -19.22 / 0.09 ps | within ±150 ps | loop; phase_error | transistors, oscillator fitted to runs of the extracted ring |
| offsets' resolution, settling run and cycles run (settle_resolution_ps, cycles_resolution_ps) | 0.083 / 0.043 / 0.184 ps; 0.141 / 1.084 / 0.129 ps | at most 0.1 ps (missed at fast, pending); at most 3 ps | loop; settle_resolution, cycles_resolution | transistors |
| model against the settling run, from the same start (step_error_pct) | 9.03 / 8.68 / 8.88 % | at most 20 % | loop; model_agreement | model and transistors |
| oscillator cycles per feedback cycle (count_min, count_max) | 30, 30 / 30, 30 / 30, 30 | N = 30 | loop, 32 transistor cycles; loop_count_min, loop_count_max | extracted ring, other blocks schematic |
| correction of a 20 ps test step (correction_sign) | +1 / +1 / +1 | +1 | same; loop_correction | extracted ring, other blocks schematic |
| largest distance of the cycles from the linear model (cycles_walk_ps) | 15.1 / 24.5 / 7.8 ps | at most 30 ps | same; loop_walk | extracted ring and model |
| 32-cycle monitor count less 4N (monitor_error) | 0 / 0 / 0 (count 120 / 120 / 120) | -1 to 1 | same, pll_monitor in Icarus fed with the run's edges; monitor_count | extracted ring and RTL |
| supply power at 750 MHz (power_mw) | 11.45 mW at tt | under 28 mW | same; power | extracted ring, other blocks schematic |
| preset level error at code 8 (code8_error_mv) | -1.61 / -1.45 / -2.85 mV | within ±30 mV | preset; preset_code8 | schematic |
| preset level at code 0 and code 15 (plev0_mv, plev15_mv) | 449.2 / 426.9 / 471.0 mV; 1284.9 / 1220.7 / 1347.6 mV | at most 500 mV; at least 1200 mV | preset; preset_low, preset_high | schematic |
| loop gain at the preset over nominal, bands 0, 8, 15 (ratio_min to ratio_max) | 0.987 to 1.015 / 0.771 to 0.856 / 1.115 to 1.150 | 0.70 to 1.27 | gain; gain_ratio_min, gain_ratio_max | extracted ring, other blocks schematic |
| lowest Icp at vctrl 0.5 V (icp_low_min_ua) | 95.5 / 84.3 / 117.8 µA | at least 120 µA (not met, pending) | gain; icp_floor | extracted ring, other blocks schematic |
| late flag for a 3 ns lag, a 3 ns lead, a 5 ns lead; for a 1 ns lag or lead | 1, 1, 1; 0 / 1, 1, 1; 0 / 1, 1, 1; 0 | 1; 0 | pfd; late_lead, late_constant_lead, late_lag, late_quiet_lag, late_quiet_lead | schematic |
| up and dn with en low (en_low_up_max_mv, en_low_dn_max_mv) | under 0.06 mV at every corner | under 50 mV | pfd; pump_off_up, pump_off_dn | schematic |
| logic bench (failures, cases, reset_unknowns) | 0, 24, 0 | 0, at least 5, 0 | logic; logic_failures, logic_cases, reset_unknowns | model and RTL |
| latches in pll_ctrl | 0 | 0 | logic (Yosys with read_slang), and `make synth` | synthesis |
| planted faults | lock_without_late fails logic_failures; multiplier_mirror_7 fails multiplier_c_eff; ring_switch_gate fails the ring's LVS | caught | faults of both configurations | RTL; schematic; layout |
| the crossings (slow_cold, fast_hot, slow_lowrc, fast_highrc) | the block benches: 28 of 34 runs pass on the circuits of commit 07f169f; the model on the halved filter meets every row at both temperature crossings but the peaking at fast_hot (2.20 dB); on the present circuits the loop bandwidth misses its window at slow_lowrc (under 0.7 MHz, with peaking over 2 dB) and at fast_highrc (over 1.4 MHz) | each bench's rows | `make crossings` and `make model-crossings` (`doc/crossings.md`); the misses stand in `signoff/pending` under crossing-* | schematic and model |

The reference spur in the table is the pump bench's figure at its own point (N = 16, the table's lowest code, lock at 0.5 V). At higher ratios, codes and lock levels the spur is higher, more so with mismatch, and the pump bench does not measure it there.

The jitter figure is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run gives random jitter. `doc/jitter-budget.md` gives the method and each source's share, and the phase noise by source at 750 MHz is in `doc/phase_noise_tt.png` (the model bench at tt in the CI run above; `make noise` draws the same budget alone). The cold start of the real-number run at N = 30 is in `doc/cold_start_tt.png`, and the settling run at tt in `doc/lock_tt.png`, both from the same CI run.

## The lock run

The loop bench (`benches/characterise.py loop`, the bench `loop` of `signoff/empress.toml`) works at one corner at N = 30. A whole transistor run from a preset code with a phase error until it settles would take far over 30 CPU-minutes a corner (`doc/failures/loop-cpu-time.md`), so two runs serve in its place, as the specification allows.

1. It finds the core's operating point at each preset code, finds the band that the band search keeps from short runs of the V2I, ring and output buffer at code 8's level, and reads that band's pump code from ICP_TABLE in `rtl/pll_ctrl_pkg.sv`.
2. Two fit runs of the whole core, open loop with the preset low and the I_fix filter in place, 15 mV either side of the lock point's estimate and with the transistor run's time step and loads, give the line of ln f against vctrl. On that line and each code's measured level the bench repeats the logic's preset code search and keeps its code (start_code, start_error_mv).
3. The settling run has bias, detector, pump, filter and V2I on transistors, and the ring, output buffer and divider as a model fitted to the two fit runs. It follows the logic's sequence from the kept code's own level: boost is high from the operating point and falls BOOST_SETTLE_CYCLES reference cycles before the release, a count read from `rtl/pll_ctrl_pkg.sv` as the pump table is, while the preset still holds the level. A package without that count stops the bench with an error. The run is longer than before by those cycles, and its compared edge comes that much later. The preset and the detector's enable are then released with the feedback 1 ns late. The run ends once the mean offset of every ten reference cycles has stayed within 2 ps of the ten before for 2 µs, and fails at 12 µs. It gives lock_wander_ps and phase_error_ps, and prints boost_step_mv, the move of vctrl from the operating point to the release.
4. 32 reference cycles then run on transistors alone, from the settled state with a 20 ps test step. They give the count of oscillator cycles in each feedback cycle, the sign of the correction (each cycle's vctrl kick against its phase offset), the largest distance of the offsets from the linear model's response to the same step, and the power. pll_monitor, unchanged, with a window of 32 cycles, is then run in Icarus on the buffered reference's and mon's crossings of vdd / 2 in that run (`rtl/pll_monitor_replay.sv`), and its count less 4N is monitor_error. It drives nothing in the loop; inside the run through ngspice's d_cosim it gave the same counts for 9 % more time.
5. The linear loop, with the pump current and filter measured at the lock point and the fitted oscillator's gain, starts from the settling run's first offset with node A, vcp and vctrl at their levels in the run at the release, and its response is compared with the settling run's offsets edge by edge. The largest difference over the step's size is step_error_pct.

The reference reaches the core through 50 Ω and a kit buffer, every block is loaded by its next stage, and clk_out drives 100 fF.

Every reference and feedback edge is timed where its own waveform crosses vdd / 2, by linear interpolation between time points: the buffered reference, and the feedback as the detector sees it. The reference source is a PWL that lists both corners of every edge, so the simulator has a time point at each. At ngspice's default charge tolerance of 10 fC the time step crossed the reference buffer's switching coarsely enough to put the offsets on a grid of about 2.5 ps (the failure note on the offset grid), so the reference source also lists points 10 ps apart that hold the step short where the edges are made: in the settling run from each rising edge's start to 400 ps after it, over the buffer, the detector and its reset, and in the fit runs and the cycles run from 400 ps before to 350 ps after, which also takes in the divider's last stages and the feedback edge. The settling run's check runs place the compared edge only and keep the plain step. The fit runs' frequency window spans one whole reference cycle, so that it holds as much of that span as the cycles run does. The bench prints settle_resolution_ps and cycles_resolution_ps: over the judged edges, the spread of the reference's latency after its source edge plus the spread of the feedback's delay after the edge that clocks it (the divider model's output event, and the ring's crossing). Both delays are fixed by the circuit, so the spread is what the simulation adds from one edge to the next. Every run uses ngspice's KLU solver, which gave the same edges as Sparse 1.3 within 0.000001 ps in 23 % less time.

The figures that show a claim are judged by rows, and `make lock` fails on a missed one: lock_wander_ps by lock_typical (tt) and lock_corners, phase_error_ps by phase_error, monitor_error by monitor_count, power_mw by power, count_min and count_max by loop_count_min and loop_count_max (N), correction_sign by loop_correction (+1), cycles_walk_ps by loop_walk (at most 30 ps), and step_error_pct by model_agreement (at most 20 %). The start figures, the fit and the CPU of each part are printed for the record.

In the CI run above the bench took 1058, 980 and 1095 CPU-seconds at tt, slow and fast, against 30 CPU-minutes a corner: the probes 40 / 42 / 55, the fit runs 133 / 128 / 134, the settling run with its two check runs 318 / 298 / 299 and the 32 transistor cycles 567 / 513 / 607. The settling runs settled at 4.40, 3.84 and 3.16 µs and ended at 6.44, 5.92 and 5.20 µs.

`make -j 6 lock-shift` starts the settling run from the codes either side of the kept one at tt, slow and fast (`doc/lock-shift.md`). All six settle, within 3.1 to 6.5 µs, and meet the lock rows, from starts 29 to 126 mV from the lock point. The linear model misses four of them by more than model_agreement's 20 % of the 1 ns step, from starts of 52 mV and more, and that stands in `signoff/pending` (lock-shift-model-agreement).

## The model and pump benches

The model bench (`benches/characterise.py model`, the bench `model`) measures every block at its corner with the parameter script's runs, writes that corner's parameter file, and closes pll_ctrl around the real-number models in Icarus from 27 cold starts: every N from 16 to 30 from power-up, and at N = 16, 23 and 30 with node A against the other filter nodes at 0 V and at vdd and with the divider's first edge 0.85 of a reference period late and early. The linear loop (`model/loop.py`, with the multiplier's fitted impedance and its pole) is then solved for every (band, N) that the logic kept, with Icp from the RTL's table as the pump model computes it. Each is also started 50 mV above and below its lock level, the bound within which the logic releases the loop, and must reach the end of the settling rule's hold within 10 µs (settle_bound_us). The jitter budget (`benches/noise.py`, `doc/jitter-budget.md`) runs at N = 30. `doc/model-bench.md` gives the starts and the method.

The pump bench (`benches/pump.py`, the bench `pump`) closes the detector, pump and filter on transistors, with the bias and V2I that give the pump its reference, through an oscillator model whose gain is fitted to two ring runs at that corner. It runs at the lowest code that the table emits there (the band that the logic keeps at N = 16), with the lock at 0.5 V, where that code's current is lowest. Each run starts from its own filter's equilibrium and ends when the ten-cycle mean offset has stayed within 2 ps of the ten before for 1.1 times the loop's slowest time constant. signoff runs it once at each corner and 20 times at tt with fixed mismatch seeds. `doc/pump-bench.md` gives the method.

The planted circuit fault `tests/faults/multiplier_mirror_7.patch` draws the multiplier's x15 mirror with 7 units. The bench `multiplier` (`benches/lpf_ac.sp`) measures the multiplier's effective capacitance, which falls from 209.7 to 105.6 pF at tt and leaves the row multiplier_c_eff (160 to 260 pF). The model bench also saw it, with a bandwidth of 1.856 MHz at tt on a patched copy of commit 85b8e56, before R was cut (`doc/model-bench.md`), so a row of the model moves too.

## The logic and the models

pll_ctrl runs on the reference clock. After the enabling write it turns on the bias, presets vctrl with boost, searches the band in four binary steps of 32-cycle counts of mon against 4N with a neighbour count, then searches the preset code nearest the lock point in that band. Boost falls as that search ends, while the preset still holds node A, and the pump code is set from the table. 16 reference cycles later (BOOST_SETTLE_CYCLES), once node B has settled to its unboosted level, the divider's reset and the detector's en are released and vctrl is freed on one reference edge. The loop acquires lock without boost. Lock is declared after two windows of 4N ± 1 with no late sample, and lost on a window outside 4N ± 1 or four late samples in a row. With relock_en a loss starts a new calibration, three relocks within 1024 windows raise cal_error, and RELOCKS saturates. The self-test monitor counts mon over MON_WINDOW reference cycles (32 to 256) and raises mon_fail outside MON_MIN to MON_MAX.

The models in `model/` are real-number SystemVerilog, one a block (bias, pfd with late, cp, lpf with the multiplier's class-A limit and recovery and the preset driver's output resistance, v2i, ring bands, mmd, outbuf with the divide-by-8). Each reads one parameter file a corner, `tests/cases/params_CORNER.txt`, which `make params CORNER=X` writes from block runs at that corner (`doc/model-parameters.md`). The lpf model holds node B at rest while the preset is on, so boost's fall there moves nothing, and the loop starts from node B's unboosted rest. The logic bench (`benches/logic.py`, `model/logic_tb.sv`, in Icarus) closes pll_ctrl around them with assertions, runs the Yosys latch check, and prints failures, cases and reset_unknowns. In every case each release must follow boost's fall by BOOST_SETTLE_CYCLES cycles, and boost must never be high without the preset. Its 24 cases:

| case | corner files | what must happen |
|---|---|---|
| cold start, N = 16, 23, 30 | tt, slow, fast | lock flag, with the lock time and the released code's distance from the lock point printed |
| target beyond band 0, beyond band 15 | fast, slow | cal_error, and locked never high |
| target just under a band boundary | tt, slow, fast | lock |
| loop railed 1.5 % off at N = 16 | tt | locked stays low, cal_error after 32 windows |
| one cycle slip, relock_en low and high | tt | lost_lock and nothing else; a relock counted |
| band held from slow_cold into slow, and from fast into fast_hot, and back | slow_cold, slow, fast, fast_hot | lock held, or lost and regained |
| a band that cannot hold lock | tt | cal_error after the third relock, and no fourth |
| ratio write while locked | tt | a new calibration, no relock counted |
| ratio and window writes out of range | tt | cfg_error, nothing changed |
| self-test count outside its range | tt | mon_fail |
| reset | tt | no unknown output |

The planted fault `tests/faults/lock_without_late.patch` (a lock detector that ignores late) must make logic_failures fail.

## The ring's layout

![layout](doc/layout_ring.png)

`layout/ring.tcl` draws the ring with its bank in Magic (`make layout`, build/layout/ring.gds), every device from the kit's own generators and every wire painted by the script. The four stages sit in two rows, stages 0 and 1 turned through 180° above stages 3 and 2, so that the links 1 to 2 and 3 to 0 are short and the other two run in their own metal-4 tracks along the channel between the rows. In each stage the p and n halves mirror each other about a centre column that holds the cross-coupled loads, the pair, the band switches and the plate resistors, so both outputs see the same wire. Each bank is a 4 x 3 array of MIM units (the 4- and 8-unit groups) and an outer row with the fixed MIM and the 1- and 2-unit groups, whose top plates run in columns to one metal-4 bar. The tail diode, the select inverters (drawn at the kit inverter's sizes) and the ports sit at the left. The drawn ring has no wire loads in its schematic; the extraction (capacitance only) supplies them.

signoff's own extraction of the ring is flat, with every finger and every MIM unit an instance of its own (322 devices against 131 in the schematic), and every transient run of it took about twice its schematic run. So `make layout` goes on from the GDS to `signoff extract` and `layout/merge.py`, which joins the devices that have the same model, nets and sizes into one instance with m, and writes build/layout/ring_merged.spice. A MOS of the 1.8 V families may join with its drain and source exchanged, along with their areas and perimeters, since the kit's cards for them are symmetric. Wiring capacitors between the same two nets are added. The port order and net names stay as signoff writes them. The 322 devices become 136 instances, five more than the schematic's because the end fingers of the four tails and of the tail diode carry more drain or source area than the inner ones. Every configuration that gives the ring its layout names that netlist as the ring's extracted key, and signoff takes it only while it matches the schematic and holds Magic's capacitance. The merge is exact at a static point. The bands bench at tt gave the same figures as on the flat extraction within 0.006 % (kvco_b15 within 0.17 %), in 149 CPU-seconds against 305 (`doc/failures/ci-time-extracted-ring.md`).

One stage with its bank was floorplanned first (`make floorplan`): 24.7 fF on each output besides its own plates and 2.0 to 7.1 fF on each plate, against the 6 fF that the schematic had assumed. With those loads the bands held at every locked corner (band 15 at 789.1 MHz at slow), so the bank was not widened (`doc/failures/ring-layout-floorplan.md`). The plot above is `make layout-plot` (KLayout through `$PYTHON_EXE` with the kit's layer colours).

`signoff/ring.toml` judges the drawn ring alone: DRC, LVS and extraction, and the locked row ring_band_high (band 15 at vctrl 1.2 V through the V2I, `benches/ring_fmax.sp`). signoff fails that row as simulated on the schematic, because a row of an analog configuration must hold on extracted netlists only and the bias and V2I that feed the ring are not drawn. Its figure is the extracted ring's, and `benches/extracted.py`, which `make test` runs after signoff, checks that each corner's run simulated the extraction and that the row is met; the item stands in `signoff/pending` as a tool row. The planted layout fault `tests/faults/ring_switch_gate.patch` joins every bit-0 band switch's gate to the bit-1 select line, and LVS must catch it. Its build is `make layout-gds`, which draws the GDS alone, because `signoff extract` refuses a layout that LVS does not match and a failed build counts as no catch.

## Commands

The test command, as `.ci/run` calls it (the netlists and the ring's layout, the unit tests of the measurement scripts, the directed logic benches, then `signoff run signoff/empress.toml` and `signoff run signoff/ring.toml` whole, the check that stands in for the ring's row, and the pending list):

    make test

The typical lock run, which prints its figures and fails on a missed row:

    make lock

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists from the schematics into build/, naming any schematic that xschem fails on with its exit status and the end of its output |
| `make layout` | the ring's layout in build/layout, its extraction by signoff, and the merged netlist that every bench simulates (build/layout/ring_merged.spice) |
| `make layout-gds`, `make layout-plot`, `make floorplan` | the ring's GDS alone, its plot in doc/, and one stage with its bank extracted alone |
| `make bench-BLOCK-BENCH CORNER=tt` | a block bench listed in `benches/BLOCK.toml` |
| `make -j 6 lock-shift` | the settling run started from the preset codes either side of the one that the search keeps, at tt, slow and fast (`doc/lock-shift.md`) |
| `make loop-behavioural` | the loop bench on the behavioural block models in `benches/models/`, which checks the bench and judges no row |
| `make params CORNER=X` | the models' parameter file for one corner, from block runs |
| `make synth` | Yosys (read_slang) synthesis of pll_ctrl, failing on a latch |
| `make rtl-check` | the directed Icarus benches of pll_monitor and pll_ctrl |
| `make plain-temp` | the loop gain, preset levels and held band on the kit's plain ngspice models at -40 and 125 °C (`doc/plain-models.md`) |
| `make noise CORNER=X` | the jitter budget alone on the committed parameter file of a corner (`doc/jitter-budget.md`), model, estimate |
| `make crossings`, `make crossings-blocks` | each leaf block's shortest judging bench at slow_cold, fast_hot, slow_lowrc and fast_highrc, then the model bench at slow_cold and fast_hot (`doc/crossings.md`), outside CI |
| `make model-crossings` | the model's cold starts and bandwidth on the committed slow_cold and fast_hot parameter files, with no block runs |
| `make tuning`, `make plots` | the tuning curves, and the PNGs in doc/, which `doc/plots.py` generates from the runs that their titles name |

## CI time

`.ci/run` on a clean clone of commit 44cda31 (empty HOME, this machine's eight cores) took 30.8 minutes of wall time and 9,727 CPU-seconds (162 CPU-minutes, `/usr/bin/time` over the whole run, the package installs included). By bench:

| bench | CPU-seconds at tt / slow / fast | how it was read |
|---|---|---|
| loop | 1058 / 980 / 1095 | the bench's own cpu_s |
| model | 696 / 616 / 798, of which the block runs 536 / 442 / 633 | cpu_s, params_cpu_s |
| pump | 139 / 171 / 103, and 2198 for all 23 runs with the 20 mismatch samples | cpu_s of each run |
| gain, bands, pfd, release, preset, multiplier | 556, 640, 317, 250, 59, 34 for the three corners together | the wall time of each run's folder, one ngspice thread a run |
| logic | 212, once | the same |
| faults | 164 s of wall time for the two of `signoff/empress.toml`, 3 s for the ring's | signoff's summary |

`.ci/run` on a clean clone of commit b841635, where only the documents, plots and `signoff/pending` had changed, ended the same way in 27.4 minutes and 8,390 CPU-seconds (140 CPU-minutes). This machine's speed moves from run to run. `.ci/run` on a clean clone of commit 32d38f0, which adds only the two resolution rows, ended the same way (settle_resolution missed at fast and pending) but took 46.5 minutes and 12,957 CPU-seconds (216 CPU-minutes), with the loop bench at 1924, 1803 and 2016 CPU-seconds at tt, slow and fast, over its 30 CPU-minutes. Its cycles run at tt took 1117 s for the same 286,000 Newton iterations that took 566 s in the run of 44cda31. The budget is therefore met only when the machine runs fast, and stands in `signoff/pending` (ci-cpu-budget, `doc/failures/ci-time-extracted-ring.md`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the benches against the specification's locked limits (`signoff/empress.limits.toml` and `signoff/ring.limits.toml`, exact copies of the locked files). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice, xschem, Magic, Icarus Verilog (iverilog, vvp), Yosys with read_slang, the sky130A PDK under `$PDK_ROOT` (the Makefile and `.ci/run` take PDK as sky130A when it is unset), and Python 3 with numpy (and matplotlib for the plots, and KLayout's Python module in `$PYTHON_EXE` for the layout plot).

## Repository

| path | contents |
|---|---|
| xschem/ | leaf blocks: bias, pfd, cp, lpf, v2i, ring, outbuf, div23 |
| spice/ | mmd (four div23 cells) and pll_core |
| layout/ | the ring's Magic script, the floorplan's extraction script and the layout plot |
| rtl/ | pll_ctrl, pll_monitor and their package, the Yosys script, the directed benches |
| model/ | real-number block models, the logic bench, the linear loop model (loop.py) and the jitter budget's numpy part (jitter.py) |
| benches/ | block benches (plain ngspice decks) and their configurations, the characterisation script (model and loop benches) and its measurements, the pump bench, the jitter budget's runs (noise.py), the parameter and logic scripts, the crossing configuration, behavioural block models in benches/models/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, notes, design failures, plots |
| tests/ | unit tests of the scripts, test inputs in tests/cases/, planted faults in tests/faults/ |
