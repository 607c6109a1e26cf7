# empress-tick

empress-tick is an integer-N clock generator IP on SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 °C. It multiplies a 25 MHz reference by N = 16 to 30 to give 400 to 750 MHz. The main capacitor of its loop filter is a capacitance multiplier, so the filter is small, and a divide-by-8 tap feeds a frequency monitor so that the chip can report its own output frequency.

The analog loop is built as first-cut transistors: every leaf block is an xschem schematic with the reasons for its sizes beside its devices, and the level above (the MMD and the core) is hand-written SPICE. The logic (pll_ctrl) is synthesisable SystemVerilog, and it is closed around real-number SystemVerilog models of every block, fitted at each corner, in a self-checking bench. The loop model's bandwidth sweeps, the jitter budget, the layout and the datasheet are not built yet.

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

Every row of the specification that is not met, and every part not yet built, stands with its reason in `signoff/pending`, which CI prints. The figures below come from the schematic (transistors with estimated wire loads, no layout) unless marked model. Each names its run and the row that judges it.

| figure | value at tt / slow / fast | limit | run and row | kind |
|---|---|---|---|---|
| lowest frequency, band 0 (fmin) | 265.4 / 201.1 / 383.8 MHz | under 400 MHz | `make bench-ring-bands`; band_low | schematic |
| highest frequency, band 15 (fmax) | 1270.1 / 990.2 / 1688.0 MHz | over 750 MHz | same; band_high | schematic |
| least band overlap | 12.81 / 7.59 / 14.26 % | at least 5 % | same; band_overlap | schematic |
| settling from the logic's start code (settle_us) | 7.44 / 8.88 / 7.08 µs, from codes 10 / 5 / 7 (-9.7 / +4.6 / +16.3 mV from the lock point) | settled by 12 µs | the lock runs, settling run | schematic and fitted oscillator |
| lock wander, last 10 cycles (lock_wander_ps) | 1.45 / 0.95 / 2.10 ps | at most 30 ps | same; lock_typical, lock_corners | schematic and fitted oscillator |
| static phase error (phase_error_ps) | 1.18 / 17.24 / 2.45 ps | within ±150 ps | same; phase_error | schematic and fitted oscillator |
| oscillator cycles per feedback cycle (count_min, count_max) | 30, 30 at every corner | N = 30 | the lock runs, 32 transistor cycles; loop_count_min, loop_count_max | schematic |
| correction of a 20 ps test step (correction_sign) | +1 at every corner | +1 | same; loop_correction | schematic |
| largest distance of the cycles from the linear model (cycles_walk_ps) | 12.5 / 15.8 / 5.0 ps | at most 30 ps | same; loop_walk | schematic and model |
| 32-cycle monitor count less 4N (monitor_error) | 0 (count 120) at every corner | -1 to 1 | same, pll_monitor in Icarus through d_cosim; monitor_count | schematic and RTL |
| supply power at 750 MHz (power_mw) | 8.35 mW at tt | under 28 mW | same; power | schematic |
| preset level error at code 8 (code8_error_mv) | -1.61 / -1.45 / -2.85 mV | within ±30 mV | `signoff sim signoff/empress.toml preset`; preset_code8 | schematic |
| preset level at code 0 and code 15 (plev0_mv, plev15_mv) | 449.2 / 426.9 / 471.0 mV; 1284.9 / 1220.7 / 1347.6 mV | at most 500 mV; at least 1200 mV | same; preset_low, preset_high | schematic |
| loop gain at the preset over nominal, bands 0, 8, 15 (ratio_min, ratio_max) | 0.959 to 1.022 / 0.761 to 0.898 / 1.058 to 1.124 | 0.70 to 1.27 | `signoff sim signoff/empress.toml gain`; gain_ratio_min, gain_ratio_max | schematic |
| lowest Icp at vctrl 0.5 V (icp_low_min_ua) | 95.4 / 84.2 / 117.7 µA | at least 120 µA (not met, pending) | same; icp_floor | schematic |
| detector reset overlap (reset_ps) | 307 / 334 / 282 ps | 250 to 400 ps | `make bench-pfd-timing` | schematic |
| late flag for a 3 ns lag, a 3 ns lead, a 5 ns lead; for a 1 ns lag or lead | 1, 1, 1; 0 at every corner | 1; 0 | same; late_lead, late_constant_lead, late_lag, late_quiet_lag, late_quiet_lead | schematic |
| up and dn with en low (en_low_up_max_mv, en_low_dn_max_mv) | under 0.06 mV at every corner | under 50 mV | same; pump_off_up, pump_off_dn | schematic |
| logic bench (failures, cases, reset_unknowns) | 0, 24, 0 | 0, at least 5, 0 | `signoff sim signoff/empress.toml logic`; logic_failures, logic_cases, reset_unknowns | model and RTL |
| cold start to the lock flag, N = 16, 23, 30 | 19.42 to 22.70 µs over the three corner files | under 30 µs (the row cold_start belongs to the model bench, not built) | same | model and RTL |
| band held over a 200 µs ramp, slow_cold to slow and fast to fast_hot, N = 30 | lock held, 0 relocks, largest offset 0.246 and 0.161 ns | locked never high for over 40 cycles with the feedback beyond 2 ns | same | model and RTL |
| latches in pll_ctrl | 0 | 0 | same (Yosys with read_slang), and `make synth` | synthesis |
| loop bandwidth and peaking at the plan's values | 1.015 MHz, 0.84 dB | 0.7 to 1.4 MHz, under 2 dB | `python3 model/loop.py` | model (linear, not fitted; bw_low, bw_high and peaking are pending) |

The lock runs are `make lock` at tt and `signoff sim signoff/empress.toml loop --corner X` at slow and fast, on the circuits as committed here. The gain rows and the first preset run were made before the preset's release gate was resized. The preset bench was run again after it at all five corners and gave the same levels (doc/preset-levels.md). The gain bench was not run again, because the gate is off outside the preset. CI runs both benches.

## The lock run

The loop bench (`benches/characterise.py loop`, the bench `loop` of `signoff/empress.toml`) works at one corner at N = 30. A whole transistor run from a preset code with a phase error until it settles would take far over 30 CPU-minutes a corner (`doc/failures/loop-cpu-time.md`), so two runs serve in its place, as the specification allows.

1. It finds the core's operating point at each preset code, finds the band that the band search keeps from short runs of the V2I, ring and output buffer at code 8's level, and reads that band's pump code from ICP_TABLE in `rtl/pll_ctrl_pkg.sv`.
2. Two fit runs of the whole core, open loop with the preset low and the I_fix filter in place, 15 mV either side of the lock point's estimate and with the transistor run's time step and loads, give the line of ln f against vctrl. On that line and each code's measured level the bench repeats the logic's preset code search and keeps its code (start_code, start_error_mv).
3. The settling run has bias, detector, pump, filter and V2I on transistors, and the ring, output buffer and divider as a model fitted to the two fit runs. It starts from the kept code's own level with the feedback 1 ns late. It ends once the mean offset of every ten reference cycles has stayed within 2 ps of the ten before for 2 µs, and fails at 12 µs. It gives lock_wander_ps and phase_error_ps.
4. 32 reference cycles then run on transistors alone, from the settled state with a 20 ps test step. They give the count of oscillator cycles in each feedback cycle, the sign of the correction (each cycle's vctrl kick against its phase offset), the largest distance of the offsets from the linear model's response to the same step, and the power. pll_monitor runs unchanged in Icarus through ngspice's d_cosim on the buffered reference and mon, with a window of 32 cycles, and its count less 4N is monitor_error.

The reference reaches the core through 50 Ω and a kit buffer, every block is loaded by its next stage, and clk_out drives 100 fF.

The figures that show a claim are judged by rows, and `make lock` fails on a missed one: lock_wander_ps by lock_typical (tt) and lock_corners, phase_error_ps by phase_error, monitor_error by monitor_count, power_mw by power, count_min and count_max by loop_count_min and loop_count_max (N), correction_sign by loop_correction (+1), and cycles_walk_ps by loop_walk (at most 30 ps). model_agreement needs the loop model and is pending. The start figures, the fit and the CPU of each part are printed for the record.

The bench took 1339, 1274 and 1504 CPU-seconds at tt, slow and fast, with the three corners run at once (the lock runs), against 30 CPU-minutes a corner. In `.ci/run`, with every bench of the configuration running at once, it took 1629, 1548 and 1806 s, so fast is 6 s over there, and that item stands in `signoff/pending`. `make lock-shift` starts the settling run from the codes either side of the kept one. At tt neither settles within 12 µs (code 11, 40.2 mV above the lock point, and code 9, 59.6 mV below), while the logic's search can release up to about 38 mV away, so that item stands in `signoff/pending`.

## The logic and the models

pll_ctrl runs on the reference clock. After the enabling write it turns on the bias, presets vctrl with boost, searches the band in four binary steps of 32-cycle counts of mon against 4N with a neighbour count, then searches the preset code nearest the lock point in that band, sets the pump code from the table, and releases the divider's reset and the detector's en on one reference edge. Lock is declared after two windows of 4N ± 1 with no late sample, and lost on a window outside 4N ± 1 or four late samples in a row. With relock_en a loss starts a new calibration, three relocks within 1024 windows raise cal_error, and RELOCKS saturates. The self-test monitor counts mon over MON_WINDOW reference cycles (32 to 256) and raises mon_fail outside MON_MIN to MON_MAX.

The models in `model/` are real-number SystemVerilog, one a block (bias, pfd with late, cp, lpf with the multiplier's class-A limit and recovery and the preset driver's output resistance, v2i, ring bands, mmd, outbuf with the divide-by-8). Each reads one parameter file a corner, `tests/cases/params_CORNER.txt`, which `make params CORNER=X` writes from block runs at that corner (`doc/model-parameters.md`). The logic bench (`benches/logic.py`, `model/logic_tb.sv`, in Icarus) closes pll_ctrl around them with assertions, runs the Yosys latch check, and prints failures, cases and reset_unknowns. Its 24 cases:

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

## Commands

The test command, as `.ci/run` calls it (the unit tests of the measurement scripts, the directed logic benches, then `signoff run signoff/empress.toml` whole, then the pending list):

    make test

The typical lock run, which prints its figures and fails on a missed row:

    make lock

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists from the schematics into build/ |
| `make bench-BLOCK-BENCH CORNER=tt` | a block bench listed in `benches/BLOCK.toml` |
| `make lock-shift` | the lock run started from the preset codes either side of the one that the search keeps |
| `make loop-behavioural` | the loop bench on the behavioural block models in `benches/models/`, which checks the bench and judges no row |
| `make params CORNER=X` | the models' parameter file for one corner, from block runs |
| `make synth` | Yosys (read_slang) synthesis of pll_ctrl, failing on a latch |
| `make rtl-check` | the directed Icarus benches of pll_monitor and pll_ctrl |
| `make plain-temp` | the loop gain, preset levels and held band on the kit's plain ngspice models at -40 and 125 °C (`doc/plain-models.md`) |
| `make tuning`, `make plots` | the tuning curves, and the PNGs in doc/, which `doc/plots.py` generates from the runs that their titles name |

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the benches against the specification's locked limits (`signoff/empress.limits.toml` and `signoff/ring.limits.toml`, exact copies of the locked files). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice, xschem, Icarus Verilog (iverilog, vvp), Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy (and matplotlib for the plots).

## Repository

| path | contents |
|---|---|
| xschem/ | leaf blocks: bias, pfd, cp, lpf, v2i, ring, outbuf, div23 |
| spice/ | mmd (four div23 cells) and pll_core |
| rtl/ | pll_ctrl, pll_monitor and their package, the Yosys script, the directed benches |
| model/ | real-number block models, the logic bench, and the linear loop model (loop.py) |
| benches/ | block benches (plain ngspice decks) and their configurations, the loop bench and its measurements, the parameter and logic scripts, behavioural block models in benches/models/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, notes, design failures, plots |
| tests/ | unit tests of the scripts, test inputs in tests/cases/, planted faults in tests/faults/ |
