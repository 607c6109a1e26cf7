# Logic

pll_ctrl runs on ref_clk (25 MHz). It sequences the core from power-up to lock, searches the band and then the preset code nearest the lock point, sets the pump code, watches lock and runs the self-test monitor. Both counting jobs use pll_monitor, which counts rising edges of mon in a free-running Gray-code counter on mon (up to 200 MHz), brings the count into ref_clk through two flops, and takes the difference of the samples at the two ends of a window. A count is therefore within one of the true count. The field positions below are localparams in `pll_ctrl_pkg.sv`, which a testbench should import rather than copy.

## Registers

Every register is read and written on ref_clk with sel high. A write takes effect on the edge where sel and we are high. rdata is registered: it holds the register addressed in the previous cycle with sel high and we low, and keeps its value otherwise.

| addr | register | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 5:1 N (16 to 30), 6 restart (reads 0), 7 relock_en, 8 band override, 9 pump override | N = 16, all else 0 |
| 1 | MON_WINDOW | 8:0 window in reference cycles (32 to 256) | 32 |
| 2 | MON_MIN | 11:0 | 0 |
| 3 | MON_MAX | 11:0 | 4095 |
| 4 | STATUS | 0 locked, 1 lost_lock, 2 cal_error, 3 cfg_error, 4 mon_fail, 5 cal_done, 11:8 band, 15:12 icp | band 8, icp 5 (band 8's table code) |
| 5 | MON_COUNT | 11:0 last self-test count | 0 |
| 6 | RELOCKS | 7:0 relocks, saturating at 255; any write clears it | 0 |
| 7 | OVERRIDE | 3:0 band, 7:4 pump code | band 8, icp 5 |

- lost_lock, cfg_error and mon_fail are sticky and are cleared by writing 1 to their bit in STATUS. If a flag is set in the same cycle, the set wins.
- A CTRL write with N outside 16 to 30, or a MON_WINDOW write outside 32 to 256 (the whole wdata), is refused: it sets cfg_error and changes nothing else. To disable the part, CTRL must still be written with a valid N.
- Setting enable starts a cold calibration. While enabled, a CTRL write starts a new calibration only if it sets restart or changes N. A write that keeps N (for example to set relock_en) leaves the loop alone.
- The override values are taken when a calibration reaches the band search (band) and the table (pump code), so a change takes effect at the next restart. A band override skips both searches and their errors, and the loop is released from plev 8.

## Sequencer

Lengths are in reference cycles.

| state | what the core sees | length |
|---|---|---|
| IDLE | bias_en low, div_rst high, pfd_en low | until enable |
| BIAS | bias_en high | 32, or 1 when the bias is already on |
| PRESET | preset and boost high, plev 8, band 8 (or the override) | 32 |
| SETTLE | the band or preset code under test | 2 after a band step, 8 after a code step |
| COUNT | one window of cal_monitor | 33, or 65 for the last two code counts |
| TABLE | boost low from its first edge, icp from the table (or the override), the preset still on | BOOST_SETTLE_CYCLES − 1 (15) |
| RELEASE | on its closing edge div_rst falls, pfd_en rises, preset falls and the first window starts | 1 |
| ACQUIRE | back-to-back windows of 33 cycles (32 counted) | until a window reads 4N ± 1 |
| CHECK | the same windows, against the lock rule | until two windows in a row read 4N ± 1 with no late sample |
| LOCKED | locked high | until a loss |

The band search is four binary steps from band 8, each SETTLE then COUNT, where a count above 4N clears the bit under test. The last trial's neighbour (one band down if the trial was above 4N, one up otherwise) is then counted, and the band whose count lies nearer 4N is kept. A tie keeps the trial. Band 15 has no neighbour above it, so a band 15 trial that is not above 4N is kept.

The preset code search then runs in the kept band, in the same way over plev 1 to 15. Code 8's count from the band search sets the first step (plev 4 above 4N, plev 12 below), and one more binary step leads to an odd code, each counted over 32 cycles. A 32-cycle count of exactly 4N cannot tell on which side of the code the lock point lies, so it ends the binary steps at that code, code 8 included. The code reached (the trial) is counted again over 64 cycles against 8N, and so is its neighbour on the target's side (one code down if the trial is above 8N, one up otherwise). The nearer of the two is kept, and a tie keeps the trial.

- Each code is held 8 cycles before its window starts. The count's samples lag ref_clk by two cycles, so the window opens 240 ns after the code step, 4.2 time constants of the slowest preset driver in the models (57 ns at slow).
- A 64-cycle count is one of 8N, so one count is 0.78 % of the frequency at N = 16 and 0.42 % at N = 30 (about 25 and 13 mV at 0.31 /V). Either of the last two counts can be one off, so the code kept is the nearer one unless the lock point lies within one count of the midpoint between the two codes. The level at release is therefore within half a code step and one count of the lock point.
- A trial at plev 1 that counts above 8N, or at plev 15 below it, has no neighbour on that side and is kept. In band 0 or band 15 that count also decides cal_error, which is raised when plev 1 of band 0 counts above 8N + 2, or plev 15 of band 15 below 8N − 2 (one count of a 32-cycle window). The loop is released either way, from the code kept.

### Boost

Boost raises the multiplier's bias and its matched source fourfold. It rises with the preset and holds through the band and code searches. It falls on the edge that ends the code search (or the preset, with a band override), and the loop is released BOOST_SETTLE_CYCLES (16) reference cycles later. Meanwhile the preset driver still holds node A and vctrl, so only node B moves, down to its unboosted level, and node A is freed once it has settled. Boost stays low from then on, through acquisition, lock, a loss and the time-out, until the next calibration.

- Node B falls by 63 to 103 mV when boost ends, with a time constant of about 140 ns at slow. After 16 cycles what is left moves vctrl by at most 0.95 mV at tt, slow, fast, slow_cold and fast_hot (the release bench on commit a10486f, schematic), against 16.2 mV at slow after 6 cycles. The rows boost_step and boost_step_1us hold it within ±5 mV at tt, slow and fast, and the failure note on boost's step gives every figure.
- Acquisition runs unboosted. After the code search the release lies within about 50 mV of the lock point. From there the current through R, as a mean over each reference cycle, peaks at 9.8 µA (vctrl pulled down) and 11.6 µA (up) at slow_cold, against the unboosted class-A limit of 17.8 µA, and M1 keeps 37 % of its rest current (the lpf pulse bench's acquisition case on commit 9717e35, schematic filter in a behavioural loop).
- BOOST_SETTLE_CYCLES must lie in 2 to 65, and an elaboration check stops the build otherwise.

### Cold start

A cold start releases at most 483 cycles (19.3 µs) after the enabling write, 401 cycles when code 8 of the kept band counts exactly 4N, and an ideal loop that settles within the first window locks 99 cycles later, 582 cycles (23.3 µs) in all.

## Lock, loss and relock

- late is sampled on the falling edge of ref_clk, and only while pfd_en is high.
- Lock is lost on a window outside 4N ± 1 or on four late samples in a row, and only from LOCKED. A loss sets lost_lock, drops locked and returns to CHECK, so lock can be declared again.
- With relock_en set, a loss instead restarts calibration from BIAS (one cycle) and counts one relock in RELOCKS. The third relock within 1024 spans of 32 reference cycles (1.31 ms) still runs, but raises cal_error, and no later loss starts another.
- If no lock is declared within 32 windows of release, cal_error is raised and the lock detector keeps watching.
- cal_error stops calibration, never the loop. It is cleared when a write starts a calibration (enable, restart or a new N). locked is low from the start of every calibration until lock is declared again.

## Self-test

While enabled, self_monitor counts back-to-back windows of MON_WINDOW cycles (one cycle between windows), and every count goes to MON_COUNT. A new MON_WINDOW applies from the next window. mon_fail is set when a window that was locked from its start to its end counts below MON_MIN or above MON_MAX, because counts taken during calibration are expected to be anywhere.

## Checks

- `make synth` reads the RTL with read_slang, synthesises pll_ctrl in Yosys and prints `latches = N`. It fails on any Yosys error, on a problem found by `check -assert` (a combinational loop among them), or on a latch.
- `make rtl-check` runs two directed Icarus benches: pll_monitor against clean clocks (4N ± 1 over 32 cycles for N = 16, 23 and 30, and 256-cycle windows up to 200 MHz), and pll_ctrl around an idealised oscillator and loop, where each cold start must release within half a code step and one count of the lock point, and every release must come BOOST_SETTLE_CYCLES cycles after boost's fall, with boost never high without the preset. Neither replaces the self-checking bench around the fitted models.
- The loop bench (`make lock`) feeds pll_monitor, unchanged, with the reference and mon edges of its transistor cycles run once that run has ended: pll_monitor_replay.sv reads them from a file with the window tied to 32, and prints the count 2 ns after done rises. The monitor drives nothing in the loop, so the count is the one it would make inside the run; run inside through ngspice's d_cosim, as it first was, it cost 9 % of the run's time and gave the same count at tt, slow and fast (120, on the runs of commit edbf450). `make rtl-check` compiles the two together.
- The self-checking bench (`signoff sim signoff/empress.toml logic`) prints, for each cold start, the lock time and the start error (start_error_mv_cold_CORNER_N), which is the released code's level less the model's lock vctrl. A start error beyond 30 mV fails, unless no code lies that near or the counts of the two codes either side of the lock point add up to within two of a tie. `python3 benches/logic.py --sweep` repeats the nine cold starts with every band's frequency moved in 20 steps of 0.43 % and prints the worst start error of each.
