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

RESULTS

## The lock run

LOCKRUN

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
| `make lock-shift` | the lock run started from the preset codes either side of the search's code |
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
