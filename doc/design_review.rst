Design review
=============

The plan was broken by reading and hand arithmetic before any circuit existed, a later reading of the plan added four
cases, and the first transistor build was read again once its loop locked. Each row below gives the failing case in
our words, its severity, what was built against it, and the bench or run that shows it. A test marked *not built*
does not exist yet and its row stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 1
     - A purely degenerated V2I makes Kvco/f the reciprocal of the overdrive, at least 1.25 /V in the 0.5 to 1.2 V
       window, so the loop runs 4 to 6 times too fast.
     - serious
     - The V2I adds a fixed current from the bias to a degenerated tuning current (``v2i``). The ring's frequency
       goes as roughly the 0.5 to 0.7 power of itail, so the tuning share had to be about half of itail, not 15 %,
       and Kvco/f came out at 0.35 to 0.40 /V. The pump code follows the measured gain.
     - ``make bench-ring-bands`` prints kvco_b0, kvco_b8 and kvco_b15 at each corner (exists). The model bench's
       rows bw_low, bw_high and peaking over every band and ratio that the logic keeps (exist, met: 0.843 to
       1.211 MHz and at most 1.01 dB at tt, slow and fast in CI).
   * - 2
     - Judging bands only at the preset leaves the end bands unreachable at some corners and ratios.
     - serious
     - Wider band plan in ``ring`` (band 0 at 266 MHz at 0.5 V, band 15 at 1281 MHz at 1.2 V, tt). The preset level
       has a 4-bit code in ``lpf`` so that the window's ends can be preset, and ``pll_ctrl`` counts an end band
       again at plev 1 or plev 15 before it raises cal_error.
     - Band rows at every corner through the ``bands`` bench (exists). Logic bench cases below_band_0_fast and
       above_band_15_slow (exist). The model bench's ratio_coverage locks and holds every N from 16 to 30 at tt,
       slow and fast (exists, met: 15).
   * - 3
     - A binary search can end a whole band step from the target with too little tuning left, and the part then
       neither locks nor reports.
     - serious
     - ``pll_ctrl`` counts the last trial's neighbour and keeps the band whose count lies nearer 4N, then searches
       the preset code nearest the lock point in that band. cal_error is raised if no lock is declared within 32
       windows of release.
     - Logic bench cases boundary_tt, boundary_slow and boundary_fast, and the nine cold starts (exist). The
       N = 16 to 30 sweep at every corner is the model bench's ratio_coverage (exists, met: 15 at each).
   * - 4
     - A lock run started from a vctrl taken from block fits carries a slow tail that swamps the figures.
     - serious
     - The loop bench fits ln f against vctrl from two open-loop runs of the whole core, 15 mV either side of the
       lock point's estimate, repeats the logic's preset code search on that line and on each code's measured
       level, and starts the settling run from the kept code's own level with the feedback 1 ns late. Node A and
       node B come from the operating point at that code. It prints start_code and start_error_mv.
     - ``loop`` in ``signoff/empress.toml`` at tt, slow and fast (exists). ``make lock-shift`` starts from the codes
       either side of the kept one: at tt neither settles within 12 µs (code 11, 40.2 mV above the lock point,
       had held 1.32 of the 2 µs; code 9, 59.6 mV below, 1.76 µs), which stands in ``signoff/pending``.
   * - 5
     - The class-A multiplier absorbs only (M+1)·Ib in one direction, far less than the pump current, so C1
       collapses to the bare MIM during acquisition and preset.
     - serious
     - ``lpf`` holds the ×15 output off and drives both plates during preset, and boosts Ib and its matched source
       ×4.17 through the band and code searches. ``pll_ctrl`` ends the boost 16 reference cycles before the
       release, so acquisition runs unboosted from the release error that the code search leaves. The divider's
       reset is released in step with its clock.
     - ``make bench-lpf-pulse`` prints node B's excursion and recovery for ±230 µA pulses of 10 ns and 1 µs
       (exists), and a case of acquisition with boost low from a 50 mV release error (exists: at slow_cold the
       current through R peaks at 9.8 and 11.6 µA as a cycle mean against a limit of 17.8 µA, and M1 keeps 37 %
       of its rest current). The rows boost_step and boost_step_1us judge what boost's end leaves on vctrl at
       tt, slow and fast (exist, met: at most 0.95 mV). ``model/lpf.sv`` carries the class-A limit and its
       recovery, and every case of the logic bench runs with it. The model bench starts N = 16, 23 and 30 with
       the divider's first edge 0.85 of a reference period late and early, the largest offsets of each sign short
       of a slip (exists, worst lock 25.34 µs at slow; the phase sweep is in ``doc/model-bench.md``).
   * - 6
     - A preset from a bias replica cannot charge the 420 pF node in time for the first count.
     - serious
     - Preset driver in ``lpf`` sourcing 0.33 to 0.48 mA and sinking 0.33 to 0.47 mA, with 1.23 to 1.87 kΩ output
       resistance at every code and corner, now following a tap string (see 12). It reaches vctrl through a
       release gate of an lvt NMOS (W 40) and an lvt PMOS (W 80, L 0.35). ``model/lpf.sv`` carries the driver's
       output resistance per code.
     - ``make bench-lpf-powerup`` prints the time for vctrl to come within 5 mV and node A within 10 mV: 606, 724
       and 846 ns at tt, slow and slow_cold (exists). The output resistance per code is in the parameter files
       (``make params``). The model bench starts N = 16, 23 and 30 with node A at 0 V against the other nodes at
       vdd, and at vdd against 0 V (exists, every start locks at tt, slow and fast).
   * - 7
     - The static phase error over mismatch is set by the multiplier's ΔVT, about 100 ps per mV.
     - serious
     - Multiplier devices of 80 µm², σ(ΔVT) referred to M1 of 0.42 mV over 200 samples.
     - ``lpf`` mismatch bench (exists). The pump bench's 20 samples at tt at the table's lowest code, lock at
       0.5 V, row phase_error_mismatch (exists, met; the spread is in the results table of the README).
   * - 8
     - A count-only lock detector calls a slipping loop locked.
     - serious
     - ``pfd`` has the late flag, and ``pll_ctrl`` declares lock only after two windows of 4N ± 1 with no late
       sample. Lock is lost on a window outside 4N ± 1 or on four late samples in a row.
     - ``make bench-pfd-timing`` (exists). Logic bench cases railed_tt and slip_tt, and the planted fault
       lock_without_late, which must fail logic_failures (exist).
   * - 9
     - The band span leaves no room for extraction.
     - moderate
     - Bank unit of 20 fF against 123 fF of band-15 node capacitance (0.16), and 13 fF of fixed capacitance per
       node to keep the top bands' overlap. The drawn ring's wire takes 25 to 31 fF a node and 2 to 7 fF a plate,
       and its band 15 runs at 0.72 to 0.79 of the schematic without wire loads, inside the 0.45 to 0.8 of known
       rings, while the span still covers: band 0 falls by 8 to 9 %, band 15 by 20 to 24 %.
     - Band rows on the extracted ring at tt, slow and fast (exist, met in CI: fmin 245.4 / 187.2 / 351.2 MHz,
       fmax 977.6 / 769.3 / 1289.0 MHz, overlap 15.68 / 10.21 / 17.56 %), and ring_band_high in ``signoff/ring.toml``
       (exists, 977.7 / 769.2 / 1289.0 MHz; pending as a tool row, see finding 19). The doubled-load run was
       replaced by the floorplan's loads, finding 19.
   * - 10
     - Mirror devices sized for mismatch put the ×M mirror pole below the loop bandwidth.
     - moderate
     - Still open: the pole is 0.82 MHz at tt and 0.75 MHz at slow against 2 MHz. Matching was kept (three
       attempts in ``doc/failures/lpf-mirror-pole.md``).
     - ``make bench-lpf-ac`` and ``make bench-lpf-compliance`` (exist).

Later reading of the plan
-------------------------

A later reading of the plan and the specification found four more cases. Each was checked with the shortest run
that shows it. They are lettered, because the review of the build below continues the plan's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - A
     - The jitter budget leaves out the bias noise that I_fix carries straight to the ring. One 10 µA mirror device
       alone gives about 20 ps rms at 750 MHz with the loop's 0.74 MHz crossover.
     - serious
     - ``v2i`` low-passes the I_fix bias line at 8.4 kHz (4 MΩ of xhigh_po and a MOS capacitor) and bypasses the
       filter while preset is high, so that it settles within the preset step.
     - The jitter budget (``benches/noise.py``, run by the model bench) refers the bias and V2I ``.noise`` to
       itail. It first gave 27.4, 37.6 and 26.6 ps at tt, slow and fast (``make noise``), almost all of it the
       tail path's own devices. With the tail path at ten times the current it gives 10.79, 14.47 and 10.05 ps
       in CI (row jitter met; the 12 ps stretch row missed at slow, ``doc/failures/ring-tail-noise.md``).
   * - B
     - A band chosen at one temperature has too little tuning range left to hold lock at the other, and every
       bench calibrates and runs at one temperature.
     - serious
     - Still open. With the codes held, the frequency at the preset moves by +0.8, -0.5 and +3.3 % in bands 0, 8
       and 15 from slow_cold to slow, and by +1.4, -2.1 and -6.4 % from fast to fast_hot, against about 3 % of
       room (``make bench-ring-held`` at those four corners, ring with its plate resistors).
     - ``make bench-ring-held`` at slow, slow_cold, fast and fast_hot (exists). The lock check with codes held
       from the other extreme is the logic bench's held-band cases (exist, lock held).
   * - C
     - The late flag samples up and dn only after the reference edge, so a leading feedback is never reported
       and lock can be declared while the loop slips.
     - serious
     - ``pfd`` has a second kit flip-flop that samples dn about 2 ns after the feedback edge. Its sample is ORed
       with the sample of up taken after the reference edge to form late.
     - Rows late_lead, late_constant_lead, late_lag, late_quiet_lag and late_quiet_lead of
       ``signoff/empress.toml``, through the detector's timing bench at every corner (exist).
   * - D
     - Nothing turns the pump off during the band search, so reference edges drive up and the preset voltage
       moves by up to 0.3 V.
     - serious
     - ``pfd`` has the input en, which holds all four of its flip-flops in reset while it is low. Its reset releases
       0.6 to 1.4 ns after en rises, so the detector ignores the reference edge that raises en. The logic must
       raise en on the same reference edge that releases the divider's reset.
     - Rows pump_off_up and pump_off_dn of ``signoff/empress.toml``, the highest up and dn levels with en low,
       at every corner (exist).

Review of the first transistor build
------------------------------------

Once the first loop locked in the two-run form, the build was read again: its circuits as a designer reads them, its
benches and what they report, and the loop's dynamics and budgets from the blocks' measured figures. Each case was
checked against the CI run or the netlist, or with a short block run. The numbering continues the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 11
     - The pump's current came from the bias, which rises about 63 % from -40 to 125 °C while R and Kvco/f do not
       follow it. At the crossings the bandwidth left its window (1.48 to 1.75 MHz at fast_hot, 0.63 to 0.80 MHz at
       slow_cold), and the gain window is narrower than temperature alone moves it, so no static table could hold.
     - serious
     - ``v2i`` sources iref = itail / 11.65 from a replica of its output device, and ``cp`` takes its reference
       there, so Icp · R · Kvco/f is k · α · R / R_v2i. The table corrects α per band (band 0 to 15:
       4 4 4 4 4 5 5 5 5 5 6 6 6 6 5 5). The gain ratio to the nominal lies in × 0.959 to × 1.059, × 0.761 to
       × 0.913 and × 1.058 to × 1.165 at tt, slow and fast. At the crossings bands 0 and 1 at slow_cold (× 1.283,
       × 1.270) and band 15 at fast_hot (× 0.703) sit on or past the window's edge, in bands that no ratio uses
       there. Temperature still moves the gain, because the native tuning device's 1/gm is about 1.4 R_v2i.
     - ``make bench-cp-gain`` at tt, slow, fast, slow_cold and fast_hot (exists, all 16 bands; figures in
       ``doc/loop-gain.md``). Rows gain_ratio_min and gain_ratio_max judge bands 0, 8 and 15 at tt, slow and fast
       (exist, met). The model bench's bandwidth rows (exist, met at tt, slow and fast) and ``make crossings``,
       which gives 0.988 to 1.439 MHz at slow_cold (bw_high missed in band 13, pending) and 0.735 to 0.796 MHz at
       fast_hot.
   * - 12
     - The preset level was a code current through a high_po resistor: code 8 gave 1.097 V at slow, so the band
       search counted near the pump's compliance and the window's 0.5 V end could not be preset.
     - serious
     - ``lpf`` takes its preset levels from a string of 72 high_po units across vdd: code c gives
       (0.45 + 0.05 c) · vdd / 1.8 for c up to 14, and code 15 gives 1.2875 · vdd / 1.8. The driver follows the
       selected tap, and the string is off outside the preset.
     - ``make bench-lpf-preset`` at tt, slow, fast, slow_cold and fast_hot prints every code: code 8 is within
       -1.4 to -4.0 mV of 0.85 V · vdd / 1.8, code 1 at most 500 mV and code 15 at least 1215.8 mV at 1.71 V
       (figures in ``doc/preset-levels.md``).
       Rows preset_code8, preset_low and preset_high judge them at tt, slow and fast (exist, met).
   * - 13
     - The pump's dump follower drove only ±10 µA against a pump of 80 to 230 µA, so a single-sided pulse moved the
       dump and put up to 13 % error charge on vcp.
     - moderate
     - A native source follower whose bias, 44 × iref, follows the pump's current: it sinks at least 379 µA at
       the window's low end and sources more.
     - ``make bench-cp-pulse`` at the largest Icp the table can emit (icp 6 at vctrl = vdd): charge error 2.11 and
       -0.89 % for 2 and 10 ns pulses at tt, and within 2.5 % at every corner and both crossings. An ideal follower
       gives 2.08 and -0.90 % at tt.
   * - 14
     - A failure note took the flat xhigh_po that signoff's runs show as the resistor's behaviour. The kit's plain
       ngspice models give it about -20 % from -40 to 125 °C, and the combined models that signoff loads carry
       that coefficient on a .model card, which ngspice ignores for a voltage-dependent resistor.
     - moderate
     - The note is corrected, and the item stands in ``signoff/pending`` as a tool row. ``make plain-temp`` runs
       the loop gain, the preset levels and the held band on the plain models at -40 and 125 °C. The ratio does
       not cancel the resistor there: the gain at tt runs from × 1.25 to × 1.36 cold to × 0.66 to × 0.75 hot,
       because the V2I's transconductance is set only partly by R_v2i. That row is open.
     - ``make plain-temp``, recorded in ``doc/plain-models.md``.
   * - 15
     - No row judged the ten transistor cycles, which walked by up to 325 ps at slow, so a swapped pump or a
       divider counting 29 would have passed.
     - serious
     - The loop bench runs 32 transistor cycles from the settled state with a test step, and prints the count of
       oscillator cycles in each feedback cycle, the sign of the correction, and the largest distance of the
       offsets from the linear model's response to the same step. The settling run's oscillator is fitted to ring
       runs made as the transistor run runs.
     - Rows loop_count_min, loop_count_max, loop_correction and loop_walk at tt, slow and fast (exist, met: count
       30 in every cycle, sign +1, walk 12.5, 15.8 and 5.0 ps).
   * - 16
     - The settling run started at zero frequency error by construction, from a vctrl that no preset code gives,
       and stopped at a fixed length while its offset still moved.
     - serious
     - The settling run starts from the level of the preset code that the logic's search would keep, with the
       feedback 1 ns late, and runs until its settling rule holds (see 23), or fails.
     - The loop bench at every corner prints start_code and start_error_mv (codes 10, 5 and 7, -9.7, +4.6 and +16.3 mV from the lock point at tt, slow and fast). ``make lock-shift``
       (see 4).
   * - 17
     - Eleven measurement tests were dropped under a direct run, four measurements of the loop script had no test,
       correction_sign was tested only with ideal kicks, and ``make lock`` passed whatever its figures.
     - moderate
     - ``unittest.main()`` closes the test file. The kick window, power, reference delay and vctrl change are in
       ``benches/measure.py`` with known-answer tests, and correction_sign has cases with a trend in the kicks, a
       negative gain and noise. ``make lock`` reads signoff's verdicts for the loop's rows and exits non-zero on a
       miss.
     - ``make unit`` (``tests/test_measure.py``, ``tests/test_rows.py``).
   * - 18
     - A band held from one temperature into the other has little tuning room left, and nothing recalibrated, so a
       part could stay unlocked.
     - serious
     - With relock_en set, a loss of lock starts calibration again and RELOCKS counts it. The held band itself is
       still open (``held-band-drift`` in ``signoff/pending``).
     - Logic bench cases held_band_slow_cold_slow and held_band_fast_fast_hot, with relock_en set: the band kept
       at N = 30 is held over a 200 µs ramp of every model parameter from one file to the other, and the loop
       keeps lock with no relock (largest offset while locked 0.246 and 0.161 ns, model). The ring's own room is
       in ``make bench-ring-held`` and ``make plain-temp``.
   * - 19
     - The ring's wire loads assume 6 µm of route on a node that also reaches 15 MIM units and the fixed MIM, and
       band 15 at slow has room for only about 39 fF a node.
     - serious
     - One stage with its bank was floorplanned first (``make floorplan``): 24.7 fF on each output besides its
       plates and 2.0 to 7.1 fF on the plates, against the 6 fF estimate. With those loads in a scratch netlist the
       bands held at tt, slow and fast (band 15 at 789.1 MHz at slow), so the bank was not widened. The ring is
       drawn by ``layout/ring.tcl`` with the kit's generators in a 2 x 2 arrangement, each bank mirrored so that p
       and n see equal wire, and it loses its cw_* loads. DRC has no error and LVS matches (131 devices). Band 15 at
       slow is 769.2 MHz on the extraction, 2.6 % over the row.
     - The bands bench with the floorplan's loads at tt, slow and fast (run once, ``doc/failures/ring-layout-floorplan.md``).
       The band rows, the gain window, the model, loop and pump benches on the extracted ring at every corner in
       CI on commit 8c70719 (every band row met; the loop's settling run at tt is pending), and ring_band_high through ``signoff/ring.toml`` (exists; signoff fails it because the bias and V2I that
       feed the ring are not drawn, so ``benches/extracted.py`` stands in and the row is pending as a tool row).
   * - 20
     - With Icp following itail, one code's current moves about ±20 % across the window: up to 365 µA at the V2I
       clamp against a 250 µA follower, and as low as 77 µA at 0.5 V cold, where the offset over mismatch exceeds
       ±250 ps.
     - serious
     - The pump and follower are sized for the largest Icp the table can emit, 293.6 µA at fast. The 120 µA
       floor at 0.5 V is not met: the table's lowest Icp there is 95.4, 84.2, 117.7, 75.8 and 127.5 µA at tt, slow,
       fast, slow_cold and fast_hot, and meeting it would put the gain at × 1.4 to × 2.0 at slow_cold. The
       bandwidth was kept (``doc/failures/cp-loop-gain-table.md``), and the floor stands in ``signoff/pending``.
     - ``make bench-cp-pulse`` (exists). Row icp_floor at tt, slow and fast (exists, missed: 95.4, 84.2 and
       117.7 µA). The pump bench runs at the lowest code that the table emits at each corner, locked at 0.5 V,
       and its 20 mismatch samples at tt meet phase_error_mismatch (exists).
   * - 21
     - Automatic relock could loop for ever, a ratio write while locked read as a loss, and a 2-bit relock count
       wrapped.
     - serious
     - Loss is armed only from LOCKED, a ratio write starts a calibration and counts no relock, the third relock
       within 1024 windows raises cal_error and no later loss starts another, and RELOCKS saturates at 255.
     - Logic bench cases cannot_hold_tt and ratio_write_tt (exist).
   * - 22
     - A relock runs the band search, which can put clk_out up to 1.42 times the set frequency for about 1.4 µs
       under a system that may be clocked from it.
     - serious
     - Relock only with relock_en, a CTRL bit that is low after reset. locked stays low from the start of every
       calibration until lock is declared again.
     - Logic bench cases slip_tt (relock_en low: lost_lock and nothing else) and slip_relock_tt (exist).
   * - 23
     - A rule of two ten-cycle means within 2 ps can stop at the peak of a swing.
     - serious
     - The rule must hold for 2 µs, longer than the R · C1 tail, and the run fails at 12 µs. The CPU budget was
       redone for it.
     - ``tests/test_measure.py`` (the peak of a swing is not settled), and the loop bench at every corner.
       The settling run ends at 7.44, 8.88 and 7.08 µs at tt, slow and fast.
   * - 24
     - A 30 ps bound on the transistor cycles tests the oscillator's fit as much as the lock.
     - moderate
     - The settling run's oscillator is fitted to runs of the whole core made with the transistor run's time step,
       loads and preset state. Where the cycles still walk, the settling run did not find the transistors' lock,
       and lock_corners and phase_error stand in ``signoff/pending`` at that corner.
     - The loop bench at every corner: the walk is 12.5, 15.8 and 5.0 ps at tt, slow and fast, so lock_corners and
       phase_error are judged there.

Review of the lock on the extracted ring
----------------------------------------

Once the ring was drawn and every bench simulated its extraction, the settling run at tt missed its rule at the
12 µs limit from a start 13.4 mV above the lock point, and CI took 278 CPU-minutes. The loop's dynamics, the
settling run's timing, the sequence around the release, the drawn ring and the V2I over temperature were read
again. The numbering continues. Findings 37 to 40 are changes to the fixes of 25, 34, 32 and 28.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 25, 37
     - The filter's zero sat at about a ninth of the crossover, with the loop's slowest closed-loop pole just
       above it, so the tail after release grew with the start gap: from 50 mV the linear loop reached the end of
       the settling rule's hold at 12.20, 14.40 and 10.00 µs at tt, slow and fast.
     - serious
     - C1, C2 and C3 halved together (9, 2 and 1 MIM units; the multiplied C1 about 210 pF), so that the poles
       keep their places against the raised zero. The filter's MIM area fell from 17,037 to 8,518 µm². Halving
       C1 raised the multiplier's series resistance, and with it the gain, past its window at fast (gain_ratio_max
       1.277), so the explicit R was cut to 1.35 kΩ, which makes R the plan's 4 kΩ again at tt
       (``doc/failures/lpf-filter-zero.md``, ``doc/failures/lpf-halved-c1-gain.md``).
     - Row settle_bound (project, at most 10 µs) on the model bench's settle_bound_us, the worst over every
       (band, N) kept of the time from ±50 mV to the end of the hold, at tt, slow and fast; the bandwidth,
       peaking, jitter, spur and mismatch rows as before. On the committed parameter files the model gives 7.00,
       8.04 and 5.72 µs, and at the crossings 8.96 µs at slow_cold and 6.60 µs at fast_hot, where the peaking is
       2.20 dB against 2 dB (``make model-crossings``; pending as crossing-peaking-hot).
   * - 26
     - The settling run's offsets sat on a grid of about 2.5 ps, because ngspice's 10 fC charge tolerance let the
       time step cross the reference buffer's switching in 20 to 60 ps steps.
     - serious
     - The reference is a PWL that lists every edge's corners, and further listed points 10 ps apart hold the
       step short from each rising edge to 400 ps after it in the settling run, and from 400 ps before to 350 ps
       after in the fit and cycles runs, which take in the divider's last stages. Every edge is timed where its
       waveform crosses vdd / 2, by interpolation. From a locked start the settling run's offsets moved from edge
       to edge within 0.05 ps of a run at chgtol 0.01 fC (``doc/failures/loop-offset-grid.md``).
     - Rows settle_resolution (project, at most 0.1 ps) and cycles_resolution (project, at most 3 ps, a tenth
       of loop_walk) on the loop bench's settle_resolution_ps and cycles_resolution_ps, the spread over the
       judged edges of the reference's latency and of the feedback's delay after the edge that clocks it. The
       settling run gives 0.083, 0.043 and 0.184 ps at tt, slow and fast, so the row is missed at fast and
       pending. Unit tests time edges on known waveforms (``tests/test_loop_bench.py``, ``tests/test_measure.py``).
   * - 27
     - The release bound is half a code step plus one count of the 64-cycle window, about 50 mV at N = 16, not
       the 38 mV of a sampled sweep, and the shifted starts ran at tt alone.
     - serious
     - The plan's release bound is 50 mV, and the settling rows are shown from it.
     - Row settle_bound, from +50 and -50 mV (as 25). ``make -j 6 lock-shift`` runs the transistor settling run
       from the codes either side of the kept one at tt, slow and fast (``doc/lock-shift.md``).
   * - 28, 40
     - Boost stayed high through the release and fell after the first acquisition window, stepping node A by
       75 to 131 mV, while the settling run held boost low. Holding node B through boost instead would have put 48
       more mirror gates on node B, raised R_mult and with it the mismatch offset past ±250 ps.
     - serious
     - Boost falls as the preset code search ends, while the preset still holds node A, and the release follows
       BOOST_SETTLE_CYCLES = 16 reference cycles later (``rtl/pll_ctrl_pkg.sv``). The settling run follows the
       logic's sequence, boost included, with the count read from the package. The linear loop that it is
       compared with starts from node A, vcp and vctrl as the run has them at the release.
     - Rows boost_step and boost_step_1us (project, within ±5 mV) on the lpf release bench at tt, slow and fast;
       the same bench at slow_cold and fast_hot gives -0.021 and -0.0001 mV. The lpf pulse bench at slow_cold
       gives a largest one-cycle mean current through R of 8.83 and 10.74 µA from ±50 mV against the unboosted
       class-A limit of 17.79 µA (``doc/failures/lpf-boost-step.md``). The logic bench checks that every release
       follows boost's fall by the count. The pump bench's 20 samples meet phase_error_mismatch.
   * - 29
     - The ring's supply returns are 0.2 µm metal-2 straps carrying up to 6.8 mA/µm, and drop 55 to 105 mV at
       the tails; the extraction has no resistance, so no bench sees it.
     - serious
     - Not built yet.
     - Pending as ring-supply-straps.
   * - 30
     - The pair and loads are contacted at one end of each finger, about 430 Ω of gate resistance, unmodelled.
     - moderate
     - Not built yet.
     - Pending as ring-gate-resistance.
   * - 31
     - No wired substrate tap lies within about 20 µm of the band switches, whose open plates swing below vss.
     - serious
     - Not built yet.
     - Pending as ring-substrate-taps.
   * - 32, 39
     - Open band switches sit with gate and plates at 0 V while the plates swing below vss, so at 125 °C they
       conduct on the negative peaks; plates biased from a band bit would peak past the device's 1.95 V.
     - moderate
     - Not built yet.
     - Pending as ring-plate-bias.
   * - 33
     - The fixed MIM and the unit were sized for 6 fF of wire, against 19 to 25 fF drawn.
     - moderate
     - Not built yet.
     - Pending as ring-fixed-load.
   * - 34, 38
     - On the kit's plain models the loop gain runs from × 1.25 to 1.52 cold to × 0.54 to 0.85 hot, and a band
       held from one end of the range to the other drifts past its tuning room, because the V2I's tuning
       transconductance is set mostly by its native device and I_fix follows the bias resistor.
     - serious
     - Not built yet.
     - Pending as plain-loop-gain and held-band-drift.
   * - 35
     - At fast_hot band 0 bottomed at 411.9 MHz on the schematic, so N = 16 ended in cal_error in the model.
     - serious
     - The V2I's change (34) is not built yet. On the extracted ring band 0 at fast_hot reaches 375.8 MHz
       (``make params CORNER=fast_hot``), and the model's 27 starts at fast_hot lock, N = 16 from node A at vdd
       included (``make model-crossings``).
     - ``make crossings``: band_low at fast_hot; the V2I's change must keep it.
   * - 36
     - The V2I has false operating points, which the benches steer round with node sets; a power-up from a
       supply ramp has not been run.
     - moderate
     - Not built yet.
     - Pending as v2i-false-point and v2i-power-up.
