# empress-tick

empress-tick is an integer-N clock generator IP on SKY130 (sky130A) at 1.8 V ±5 % and -40 to 125 °C. It multiplies a 25 MHz reference by N = 16 to 30 to give 400 to 750 MHz. The main capacitor of its loop filter is a capacitance multiplier, so the filter is small, and a divide-by-8 tap feeds a frequency monitor so that the chip can report its own output frequency.

The analog loop is built as first-cut transistors: every leaf block is an xschem schematic with the reasons for its sizes beside its devices, and the level above (the MMD and the core) is hand-written SPICE. The logic, the real-number models, the layout and the datasheet are not built yet.

```
 ref ──►┌─────┐ up,dn ┌────┐ vcp ┌─────────────────────┐ vctrl ┌─────┐ itail ┌────────────────┐ p3,n3 ┌────────┐── clk_out
        │ pfd ├──────►│ cp ├────►│ lpf: R, C x16, C2,  ├──────►│ v2i ├──────►│ ring: 4 stages,├──────►│ outbuf │── mon (clk / 8)
  fb ──►└──┬──┘       └─▲──┘     │ R3-C3, preset drive │       └─────┘       │ 4-bit MIM bank │       └───┬────┘
   ▲      late       icp[3:0]    └──────────▲──────────┘                     └───────▲────────┘           │ clk
   │                              preset, boost, plev[3:0]                       band[3:0]                 │
   └──── mmd: four 2/3 cells (div23), retimed, ratio r[3:0] = N - 16, reset div_rst ◄──────────────────────┘
 bias: beta multiplier with start-up, feeding every reference current (cp, lpf, v2i)
```

## Results

Figures from the schematic (transistors with estimated wire loads, no layout) unless marked model.

| figure | value | limit | run | kind |
|---|---|---|---|---|
| lowest frequency, band 0 (fmin) | 265.4 / 201.1 / 383.8 MHz at tt / slow / fast | under 400 MHz | `make bench-ring-bands` at tt, slow, fast | schematic |
| highest frequency, band 15 (fmax) | 1270.1 / 990.2 / 1688.0 MHz | over 750 MHz | same | schematic |
| least band overlap | 12.81 / 7.59 / 14.26 % | at least 5 % | same | schematic |
| lock wander, last 10 cycles (lock_wander_ps) | 3.16 ps | at most 30 ps | `make lock`, tt, settling run | schematic and fitted oscillator |
| static phase error (phase_error_ps) | -0.44 ps | within ±150 ps | `make lock`, tt, settling run | schematic and fitted oscillator |
| oscillator cycles per feedback cycle (count_min, count_max) | 30, 30 | N = 30 | `make lock`, tt, ten transistor cycles | schematic |
| correction of a 17.1 ps test step (correction_sign) | +1, the lag fell to -0.8 ps in ten cycles | +1 | `make lock`, tt, ten transistor cycles | schematic |
| supply power at 750 MHz (power_mw) | 7.31 mW | under 28 mW | `make lock`, tt, ten transistor cycles | schematic |
| detector reset overlap (reset_ps) | 307 / 334 / 282 ps at tt / slow / fast | 250 to 400 ps | `make bench-pfd-timing` at tt, slow, fast | schematic |
| late flag for a 3 ns lag, a 3 ns lead, a 5 ns lead; for a 1 ns lag or lead | 1, 1, 1; 0 at every corner | 1; 0 | same | schematic |
| up and dn with en low (en_low_up_max_mv, en_low_dn_max_mv) | under 0.06 mV at every corner | under 50 mV | same | schematic |
| loop bandwidth and peaking at the plan's values | 1.015 MHz, 0.84 dB | 0.7 to 1.4 MHz, under 2 dB | `python3 model/loop.py` | model (linear, not yet fitted) |

Every other row of the specification is open and listed, with its reason, in `signoff/pending`.

## The lock run

The loop bench (`benches/characterise.py loop`) works at one corner. It finds the band as the band search will keep it, from short runs of the V2I, ring and output buffer at the preset (0.85 V), measures the gain there and picks the pump code. Two open-loop pre-runs of the whole core hold vctrl with the preset driver at the two level codes that bracket the lock point, and the straight line through their (vctrl, ln f) points gives the start vctrl. A whole transistor run from a 1 ns phase error until the tail falls under 5 ps would take about 90 CPU-minutes a corner (see `doc/failures/loop-cpu-time.md`), so two runs serve in its place, as the specification allows:

- the settling run, with bias, detector, pump and filter on transistors and the oscillator and divider as a behavioural model fitted to the two pre-runs at that corner, starts at N = 30 from the start vctrl with the feedback 1 ns late and runs until the linear model's tail is under 5 ps; it gives lock_wander_ps, phase_error_ps and the start offset (near zero by construction, because the oscillator is fitted to the same pre-runs);
- ten reference cycles on transistors alone start from the settled filter state with a 20 ps test step, and give the count of oscillator cycles per feedback cycle, the sign of the correction (the slope of each cycle's vctrl kick against its phase offset), the power, and the change of vctrl, which shows how far the transistors' lock point lies from the fit.

The reference reaches the core through 50 Ω and a kit buffer, every block is loaded by its next stage, and clk_out drives 100 fF.

The bench took 1280 CPU-seconds at tt (`make lock`, with five other simulations sharing the machine; the same run with fewer took 986 s), and 872 and 1103 at slow and fast (the same bench through `signoff sim` at those corners, unshifted), against 22 CPU-minutes (1320 s) a corner. In `make test`, with the three corners at once, it took 1286, 1193 and 1424 s, so the fast corner is over its budget, and that item is open in `signoff/pending`. At slow and fast the ten transistor cycles do not start in lock: the transistor oscillator runs 0.19 % fast and 0.07 % slow against the fit, and the feedback moves by up to 325 and 128 ps before the loop turns it. That item is open in `signoff/pending`.

## Commands

The main job, the typical lock run, printing its figures:

    make lock

The tests, as `.ci/run` calls them (the measurement scripts' unit tests, then `signoff run signoff/empress.toml` whole, then the pending list):

    make test

Other targets: `make netlist` (netlists from the schematics into build/), `make bench-BLOCK-BENCH CORNER=tt` for the block benches listed in `benches/BLOCK.toml`, `make lock-shift` (the lock run with the start vctrl moved by +5 and -5 mV), `make loop-behavioural` (the same bench on the behavioural block models), `make tuning` and `make plots` (the tuning curves, and the two PNGs in doc/, which `doc/plots.py` generates from the runs that their titles name).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the benches against the specification's locked limits (`signoff/empress.limits.toml`, an exact copy of the locked file). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

It also needs ngspice, xschem, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy (and matplotlib for the plots).

## Repository

| path | contents |
|---|---|
| xschem/ | leaf blocks: bias, pfd, cp, lpf, v2i, ring, outbuf, div23 |
| spice/ | mmd (four div23 cells, retimed) and pll_core |
| benches/ | block benches (plain ngspice decks), their configurations, the loop bench and its measurements, behavioural block models in benches/models/ |
| model/ | the linear loop model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |
| tests/ | unit tests of the measurement scripts |
