Design review
=============

The plan was broken by reading and hand arithmetic before any circuit existed, and a second reading later added four
cases. Each row below gives the failing case in our words, its severity, what was built against it, and the bench or
run that shows it. A test marked *not built* does not exist yet and its row stands in ``signoff/pending``.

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
     - ``make bench-ring-bands`` prints kvco_b0, kvco_b8 and kvco_b15 at each corner (exists). The model's
       bandwidth rows are *not built*.
   * - 2
     - Judging bands only at the preset leaves the end bands unreachable at some corners and ratios.
     - serious
     - Wider band plan in ``ring`` (band 0 at 266 MHz at 0.5 V, band 15 at 1281 MHz at 1.2 V, tt). The preset level
       has a 4-bit code in ``lpf`` so that the window's ends can be preset for the end-band recount, which the logic
       will run.
     - Band rows at every corner through the ``bands`` bench (exists). Logic bench and model ratio coverage *not
       built*.
   * - 3
     - A binary search can end a whole band step from the target with too little tuning left, and the part then
       neither locks nor reports.
     - serious
     - Belongs to the logic (neighbour count, cal_error after 32 windows), *not built*.
     - Logic bench and N = 16 to 30 sweep, *not built*.
   * - 4
     - A lock run started from a vctrl taken from block fits carries a slow tail that swamps the figures.
     - serious
     - The loop run holds vctrl with the preset driver at two codes that bracket the lock point, steps to the
       secant's vctrl, checks it open loop, and starts there with node A set and node B from the operating point.
       It prints the start offset.
     - ``loop`` in ``signoff/empress.toml`` at every corner prints the start offset, 0.015 mV at tt (``make lock``).
       The settling run's oscillator is fitted to the same pre-runs, so that figure is near zero by construction.
       The transistor cycles' vctrl change, 0.04 mV at tt, is the check against the transistors.
       ``make lock-shift`` moves the start by +5 and -5 mV: lock wander 6.1 and 3.4 ps and phase error -11.9 and
       +13.0 ps after the settling run, against 3.2 and -0.4 ps unshifted, so the tail of a 5 mV start error is
       still 12 ps at 5.4 µs.
   * - 5
     - The class-A multiplier absorbs only (M+1)·Ib in one direction, far less than the pump current, so C1
       collapses to the bare MIM during acquisition and preset.
     - serious
     - ``lpf`` holds the ×15 output off and drives both plates during preset, and boosts Ib and its matched source
       ×4.17 during acquisition. The divider's reset is released in step with its clock.
     - ``make bench-lpf-pulse`` prints node B's excursion and recovery for ±230 µA pulses of 10 ns and 1 µs
       (exists). The model's limit is *not built*.
   * - 6
     - A preset from a bias replica cannot charge the 420 pF node in time for the first count.
     - serious
     - Preset driver in ``lpf`` sourcing and sinking 0.34 to 0.48 mA with 1.2 to 1.7 kΩ output resistance.
     - ``make bench-lpf-powerup`` prints the time for vctrl to come within 5 mV and node A within 10 mV (exists).
   * - 7
     - The static phase error over mismatch is set by the multiplier's ΔVT, about 100 ps per mV.
     - serious
     - Multiplier devices of 80 µm², σ(ΔVT) referred to M1 of 0.42 mV over 200 samples.
     - ``lpf`` mismatch bench (exists). The pump bench of 20 samples is *not built*.
   * - 8
     - A count-only lock detector calls a slipping loop locked.
     - serious
     - ``pfd`` has the late flag. The lock detector belongs to the logic, *not built*.
     - ``make bench-pfd-timing`` (exists). Logic bench *not built*.
   * - 9
     - The band span leaves no room for extraction.
     - moderate
     - Bank unit of 20 fF against 123 fF of band-15 node capacitance (0.16), and 13 fF of fixed capacitance per
       node to keep the top bands' overlap.
     - Band rows now. The ring with doubled wire loads and the extracted ring are *not built*.
   * - 10
     - Mirror devices sized for mismatch put the ×M mirror pole below the loop bandwidth.
     - moderate
     - Still open: the pole is 0.82 MHz at tt and 0.75 MHz at slow against 2 MHz. Matching was kept (three
       attempts in ``doc/failures/lpf-mirror-pole.md``).
     - ``make bench-lpf-ac`` and ``make bench-lpf-compliance`` (exist).

Second review of the plan
-------------------------

A later reading of the plan and the specification found four more cases. Each was checked with the shortest run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 11
     - The jitter budget leaves out the bias noise that I_fix carries straight to the ring. One 10 µA mirror device
       alone gives about 20 ps rms at 750 MHz with the loop's 0.74 MHz crossover.
     - serious
     - ``v2i`` low-passes the I_fix bias line at 8.4 kHz (4 MΩ of xhigh_po and a MOS capacitor) and bypasses the
       filter while preset is high, so that it settles within the preset step.
     - The jitter budget, which must refer the bias and V2I ``.noise`` to itail, is *not built*; its row is
       pending with that rule.
   * - 12
     - A band chosen at one temperature has too little tuning range left to hold lock at the other, and every
       bench calibrates and runs at one temperature.
     - serious
     - Still open. With the codes held, the frequency at the preset moves by +0.8, -0.5 and +3.3 % in bands 0, 8
       and 15 from slow_cold to slow, and by +1.4, -2.1 and -6.4 % from fast to fast_hot, against about 3 % of
       room (``make bench-ring-held`` at those four corners, ring with its plate resistors).
     - ``make bench-ring-held`` at slow, slow_cold, fast and fast_hot (exists). The lock check with codes held
       from the other extreme needs the model and the logic, *not built*.
   * - 13
     - The late flag samples up and dn only after the reference edge, so a leading feedback is never reported
       and lock can be declared while the loop slips.
     - serious
     - ``pfd`` has a second kit flip-flop that samples dn about 2 ns after the feedback edge. Its sample is ORed
       with the sample of up taken after the reference edge to form late.
     - Rows late_lead, late_constant_lead, late_lag, late_quiet_lag and late_quiet_lead of
       ``signoff/empress.toml``, through the detector's timing bench at every corner (exist).
   * - 14
     - Nothing turns the pump off during the band search, so reference edges drive up and the preset voltage
       moves by up to 0.3 V.
     - serious
     - ``pfd`` has the input en, which holds all four of its flip-flops in reset while it is low. Its reset releases
       0.6 to 1.4 ns after en rises, so the detector ignores the reference edge that raises en. The logic must
       raise en on the same reference edge that releases the divider's reset.
     - Rows pump_off_up and pump_off_dn of ``signoff/empress.toml``, the highest up and dn levels with en low,
       at every corner (exist).
