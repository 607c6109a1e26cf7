`timescale 1ns/1fs

module logic_tb;
  import pll_ctrl_pkg::*;
  import model_params::drift;

  localparam real PERIOD = 40.0;    // ns, 25 MHz reference
  localparam real FREF = 25e6;
  localparam real IN_STEP = 2.0;    // ns, largest feedback offset of a cycle in step
  localparam int STEADY = 16;       // cycles in step before lock may be declared
  localparam int HELD_OUT = 40;     // cycles out of step that locked may stay high, one window and a margin
  localparam int RAMP_STEPS = 1000; // steps of the held-band case's ramp between two parameter files
  localparam real RAMP_STEP = 200.0; // ns a step

  // PORTS OF THE LOGIC
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sel = 1'b0;
  logic        we = 1'b0;
  logic [2:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic        mon, late;
  logic        bias_en, preset, boost, div_rst, pfd_en, locked, cal_error;
  logic [3:0]  plev, band, icp, ratio;

  // The reset test drives mon and late itself, with the core cut off.
  logic        isolated = 1'b0;
  logic        core_mon, core_late, clk_out;
  assign mon  = isolated ? 1'b0 : core_mon;
  assign late = isolated ? 1'b0 : core_late;

  pll_ctrl dut (.*);

  pll_analog core (
    .ref_clk, .en(bias_en), .pfd_en, .preset, .boost, .plev, .band, .icp, .r(ratio), .div_rst,
    .clk_out, .mon(core_mon), .late(core_late)
  );

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // BOOKKEEPING
  string label;
  int failures = 0;
  int checks = 0;
  real t_enable = -1.0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("check %s: fail at %0.3f us: %s", label, $realtime / 1000.0, what);
    end
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s_%s = %0.4f", name, label, value);
  endtask

  // REGISTER PORT
  task automatic write(input logic [2:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    {sel, we, addr, wdata} = {1'b1, 1'b1, where, value};
    @(negedge ref_clk);
    {sel, we, wdata} = '0;
  endtask

  task automatic read(input logic [2:0] where, output logic [15:0] value);
    @(negedge ref_clk);
    {sel, we, addr} = {1'b1, 1'b0, where};
    @(negedge ref_clk);
    sel = 1'b0;
    value = rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input int n, input bit relock_en);
    return (16'd1 << CTRL_ENABLE) | (16'(n) << CTRL_RATIO_LSB) | (16'(relock_en) << CTRL_RELOCK_EN);
  endfunction

  task automatic enable(input int n, input bit relock_en);
    write(ADDR_CTRL, ctrl_word(n, relock_en));
    t_enable = $realtime;
  endtask

  task automatic status(output logic [15:0] value);
    read(ADDR_STATUS, value);
  endtask

  task automatic reset_chip();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
  endtask

  // wait for locked, at most limit microseconds; the time from the enabling write in us, or -1
  task automatic wait_lock(input real limit, output real lock_us);
    fork
      wait (locked === 1'b1);
      #(limit * 1000.0);
    join_any
    disable fork;
    lock_us = locked === 1'b1 ? ($realtime - t_enable) / 1000.0 : -1.0;
  endtask

  // FEEDBACK AGAINST THE REFERENCE, FROM THE MODEL
  // A cycle is in step when exactly one feedback edge fell within half a period of its reference edge,
  // and within IN_STEP of it.
  real t_ref = -1e9;
  real last_offset;
  int  fb_edges = 0;
  int  in_step_run = 0;
  int  out_step_run = 0;
  bit  watching = 1'b0;
  bit  reported_held = 1'b0;
  bit  reported_early = 1'b0;

  always @(posedge core.fb) begin
    real lag, lead;
    lag = $realtime - t_ref;
    lead = $realtime - (t_ref + PERIOD);
    last_offset = $abs(lag) < $abs(lead) ? lag : lead;
    fb_edges++;
  end

  // largest feedback offset of a cycle with locked high, in ns
  real locked_offset_max = 0.0;

  // Each cycle is judged half a period after its reference edge, so that a feedback edge that drifts
  // across the reference edge at a zero offset stays with that edge's cycle.
  always @(posedge ref_clk) begin
    t_ref = $realtime;
    #(PERIOD / 2.0);
    if (locked === 1'b1 && fb_edges == 1 && $abs(last_offset) > locked_offset_max) locked_offset_max = $abs(last_offset);
    if (fb_edges == 1 && $abs(last_offset) <= IN_STEP) begin
      in_step_run++;
      out_step_run = 0;
    end else begin
      in_step_run = 0;
      out_step_run++;
    end
    fb_edges = 0;
    if (watching && locked === 1'b1 && out_step_run > HELD_OUT && !reported_held) begin
      reported_held = 1'b1;
      check(1'b0, $sformatf("locked stays high with the loop out of step for %0d cycles", out_step_run));
    end
  end

  always @(posedge locked) if (watching && in_step_run < STEADY && !reported_early) begin
    reported_early = 1'b1;
    check(1'b0, $sformatf("lock declared after only %0d cycles in step", in_step_run));
  end

  // TRACE
  // With +trace=FILE, every reference edge writes time, vctrl, the frequency error, the last feedback
  // offset (0 until the divider runs) and locked.
  int trace = 0;
  initial begin
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "cannot write the trace %s", path);
      $fdisplay(trace, "time_us,vctrl_v,freq_error_pct,offset_ns,locked");
    end
  end

  always @(posedge ref_clk) if (trace != 0 && t_enable >= 0.0)
    $fdisplay(trace, "%0.4f,%0.6f,%0.5f,%0.4f,%0d", ($realtime - t_enable) / 1000.0, core.vctrl,
              100.0 * (core.freq / ((16 + ratio) * FREF) - 1.0), div_rst === 1'b0 ? last_offset : 0.0, locked === 1'b1);

  // outputs of pll_ctrl with an unknown or floating bit
  function automatic int unknown_outputs();
    return $isunknown(rdata) + $isunknown(bias_en) + $isunknown(preset) + $isunknown(boost)
         + $isunknown(plev) + $isunknown(band) + $isunknown(icp) + $isunknown(ratio)
         + $isunknown(div_rst) + $isunknown(pfd_en) + $isunknown(locked) + $isunknown(cal_error);
  endfunction

  // RULES THAT HOLD IN EVERY CASE
  bit reported_unknown = 1'b0;
  bit reported_fight = 1'b0;
  bit reported_search = 1'b0;
  bit reported_boost = 1'b0;
  int locked_rises = 0;
  int preset_rises = 0;

  always @(posedge ref_clk) if (watching) begin
    if (!reported_unknown && unknown_outputs() > 0) begin
      reported_unknown = 1'b1;
      check(1'b0, $sformatf("an output of pll_ctrl is unknown after reset: rdata %h bias_en %b preset %b boost %b plev %h band %h icp %h ratio %h div_rst %b pfd_en %b locked %b cal_error %b",
                            rdata, bias_en, preset, boost, plev, band, icp, ratio, div_rst, pfd_en, locked, cal_error));
    end
    if (!reported_fight && preset === 1'b1 && pfd_en === 1'b1) begin
      reported_fight = 1'b1;
      check(1'b0, "the preset driver and the pump are on together");
    end
    if (!reported_search && preset === 1'b1 && locked === 1'b1) begin
      reported_search = 1'b1;
      check(1'b0, "locked is high during calibration");
    end
    if (!reported_boost && boost === 1'b1 && preset !== 1'b1) begin
      reported_boost = 1'b1;
      check(1'b0, "boost is high without the preset");
    end
  end

  always @(posedge locked) locked_rises++;
  always @(posedge preset) preset_rises++;

  // code and band on the edge that releases the loop, and boost's end before it
  int release_level = -1;
  int release_band = -1;
  real boost_fall = -1.0;
  always @(negedge boost) boost_fall = $realtime;
  always @(posedge pfd_en) begin
    release_level = plev;
    release_band = band;
    if (watching) begin
      $display("release %s = band %0d icp %0d code %0d", label, band, icp, plev);
      check(boost === 1'b0 && boost_fall >= 0.0 && $abs($realtime - boost_fall - BOOST_SETTLE_CYCLES * PERIOD) < 1.0,
            $sformatf("released %0.1f ns after boost's fall, not %0d cycles", $realtime - boost_fall, BOOST_SETTLE_CYCLES));
    end
  end

  // looked at 1 ns after the change, when every output of that edge has settled
  always @(band) #1 if (watching && locked === 1'b1) check(1'b0, "the band changes while locked");

  // MODEL FIGURES
  function automatic real preset_frequency(input int b);
    return core.u_ring.frequency(b, core.u_v2i.itail_at(core.u_lpf.level[PLEV_CENTRE]));
  endfunction

  function automatic bit frequency_near(input int n, input real tolerance);
    return $abs(core.freq / (n * FREF) - 1.0) <= tolerance;
  endfunction

  // settled vctrl at which a band runs at N x 25 MHz, by bisection; -1 when no vctrl up to vdd reaches it
  function automatic real lock_vctrl(input int b, input int n);
    real low, high, middle;
    low = 0.0;
    high = 1.8;
    if (core.u_ring.frequency(b, core.u_v2i.itail_at(high)) < n * FREF ||
        core.u_ring.frequency(b, core.u_v2i.itail_at(low)) > n * FREF) return -1.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (core.u_ring.frequency(b, core.u_v2i.itail_at(middle)) < n * FREF) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // count of one code in the code search's longer window, from the model
  function automatic real level_count(input int b, input int code);
    return core.u_ring.frequency(b, core.u_v2i.itail_at(core.u_lpf.level[code])) * LEVEL_COUNT_CYCLES * PERIOD * 1e-9 / 8.0;
  endfunction

  // The released code's level against the lock point. It must lie within 30 mV, or be the nearest code
  // when none lies that near. Each count of the two codes either side of the lock point is within one
  // of the truth, so the farther of the two may be kept when their counts add up to within two of
  // twice the target.
  task automatic start_error(input int n);
    real v_lock, error, best, tie;
    int nearest, below;
    v_lock = lock_vctrl(release_band, n);
    check(v_lock > 0.0, $sformatf("band %0d cannot run at N = %0d", release_band, n));
    if (v_lock > 0.0 && release_level >= PLEV_LOW) begin
      error = 1000.0 * (core.u_lpf.level[release_level] - v_lock);
      nearest = PLEV_LOW;
      below = 0;
      for (int code = PLEV_LOW; code <= PLEV_HIGH; code++) begin
        if ($abs(core.u_lpf.level[code] - v_lock) < $abs(core.u_lpf.level[nearest] - v_lock)) nearest = code;
        if (core.u_lpf.level[code] <= v_lock) below = code;
      end
      best = 1000.0 * $abs(core.u_lpf.level[nearest] - v_lock);
      tie = 1e9;
      if (below >= PLEV_LOW && below < PLEV_HIGH)
        tie = level_count(release_band, below) + level_count(release_band, below + 1) - 2.0 * n * LEVEL_COUNT_CYCLES / 8.0;
      figure("start_error_mv", error);
      check($abs(error) <= 30.0 || release_level == nearest ||
            ((release_level == below || release_level == below + 1) && $abs(tie) < 2.0),
            $sformatf("released from code %0d, %0.1f mV from the lock point %0.1f mV; code %0d lies %0.1f mV from it",
                      release_level, error, 1000.0 * v_lock, nearest, best));
      $display("case %s: released from code %0d, %0.1f mV from the lock point; nearest code %0d, %0.1f mV; codes %0d and %0d add to %0.2f counts from twice the target",
               label, release_level, error, nearest, best, below, below + 1, tie);
    end else
      check(1'b0, $sformatf("no release code (%0d)", release_level));
  endtask

  // CASES

  // lock from power-up, then ten microseconds of checks; +pull moves every band's frequency, and
  // +lock_limit_us waits longer than 30 us for the lock flag
  task automatic cold_start(input int n);
    real lock_us, pull, limit;
    bit held;
    logic [15:0] value;
    if ($value$plusargs("pull=%f", pull)) core.u_ring.pull = pull;
    if (!$value$plusargs("lock_limit_us=%f", limit)) limit = 30.0;
    reset_chip();
    watching = 1'b1;
    enable(n, 1'b0);
    wait_lock(limit, lock_us);
    figure("lock_us", lock_us);
    check(lock_us > 0.0, $sformatf("no lock within %0.0f us at N = %0d", limit, n));
    start_error(n);
    if (lock_us > 0.0) begin
      #10000;
      held = locked === 1'b1 && locked_rises == 1 && frequency_near(n, 1e-3);
      $display("hold %s = %0d", label, held);
      check(locked === 1'b1 && locked_rises == 1, "lock is not held for 10 us");
      check(frequency_near(n, 1e-3), $sformatf("clk_out at %0.2f MHz, not %0d x 25 MHz", core.freq / 1e6, n));
      status(value);
      check(value[STATUS_LOCKED] && value[STATUS_CAL_DONE], "STATUS does not show locked and cal_done");
      check(!value[STATUS_LOST_LOCK] && !value[STATUS_CAL_ERROR] && !value[STATUS_CFG_ERROR] && !value[STATUS_MON_FAIL],
            $sformatf("STATUS shows an error: %h", value));
      check(value[STATUS_BAND_LSB +: 4] == band && value[STATUS_ICP_LSB +: 4] == icp, "STATUS band and icp differ from the outputs");
      read(ADDR_MON_COUNT, value);
      check(value[11:0] >= 4 * n - 1 && value[11:0] <= 4 * n + 1, $sformatf("MON_COUNT reads %0d, not 4N = %0d", value[11:0], 4 * n));
      read(ADDR_RELOCKS, value);
      check(value[7:0] == 0, "RELOCKS is not 0");
      $display("case %s: band %0d, icp %0d, lock in %0.2f us", label, band, icp, lock_us);
    end
  endtask

  // no band reaches the target: every band's frequency is moved past it
  task automatic cannot_calibrate(input bit below);
    int n;
    real pull;
    logic [15:0] value;
    // band 0 with the V2I at I_fix alone, or band 15 at the V2I's clamp, misses the target by 3 %
    if (below) begin
      n = RATIO_MIN;
      pull = 1.03 * n * FREF / core.u_ring.frequency(0, core.u_v2i.i_fix);
    end else begin
      n = RATIO_MAX;
      pull = n * FREF / (1.03 * core.u_ring.frequency(15, core.u_v2i.i_max));
    end
    core.u_ring.pull = pull;
    reset_chip();
    watching = 1'b1;
    enable(n, 1'b0);
    #55000;
    check(locked_rises == 0, "locked was raised");
    check(cal_error === 1'b1, "cal_error is not raised");
    status(value);
    check(value[STATUS_CAL_ERROR] && !value[STATUS_LOCKED], $sformatf("STATUS reads %h", value));
    $display("case %s: every band moved by x %0.3f, band %0d kept, cal_error %b", label, pull, band, cal_error);
  endtask

  // the target 0.5 % under the preset frequency of the band above it
  task automatic band_boundary(input int n);
    int upper;
    real pull, lock_us;
    upper = -1;
    for (int b = 1; b < 16 && upper < 0; b++) if (preset_frequency(b) > n * FREF) upper = b;
    check(upper > 0, "no band above the target");
    if (upper > 0) begin
      pull = 1.005 * n * FREF / preset_frequency(upper);
      core.u_ring.pull = pull;
      reset_chip();
      watching = 1'b1;
      enable(n, 1'b0);
      wait_lock(30.0, lock_us);
      figure("lock_us", lock_us);
      check(lock_us > 0.0, "no lock within 30 us");
      check(band == upper, $sformatf("band %0d kept, not the nearer band %0d", band, upper));
      #5000;
      check(locked === 1'b1 && frequency_near(n, 1e-3), "lock is not held");
      $display("case %s: bands moved by x %0.4f, band %0d kept (%0d below), lock in %0.2f us", label, pull, band, upper - 1, lock_us);
    end
  endtask

  // the oscillator cannot reach N x 25 MHz by 1.5 %, while the count stays within one of 4N
  task automatic railed();
    int n;
    logic [15:0] value;
    n = RATIO_MIN;
    core.u_ring.ceiling = 0.985 * n * FREF;
    reset_chip();
    watching = 1'b1;
    enable(n, 1'b0);
    #70000;
    check(locked_rises == 0, "locked was raised on a loop 1.5 % off");
    read(ADDR_MON_COUNT, value);
    check(value[11:0] >= 4 * n - 1 && value[11:0] <= 4 * n + 1, $sformatf("the count reads %0d, so the case does not test the late flag", value[11:0]));
    check(cal_error === 1'b1, "cal_error is not raised 32 windows after release");
    $display("case %s: count %0d against 4N = %0d, locked raised %0d times, cal_error %b", label, value[11:0], 4 * n, locked_rises, cal_error);
  endtask

  // one extra feedback cycle while locked
  task automatic cycle_slip(input bit relock_en);
    int n, band_before, presets;
    real lock_us, t_slip;
    logic [15:0] value;
    n = 23;
    reset_chip();
    watching = 1'b1;
    enable(n, relock_en);
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, "no lock before the slip");
    #5000;
    band_before = band;
    presets = preset_rises;
    t_slip = $realtime;
    core.u_ring.slip(n);
    fork
      wait (locked === 1'b0);
      #5000;
    join_any
    disable fork;
    check(locked === 1'b0, "the slip is not seen within 5 us");
    $display("case %s: lock lost %0.2f us after the slip", label, ($realtime - t_slip) / 1000.0);
    #30000;
    if (!relock_en) begin
      status(value);
      check(value[STATUS_LOST_LOCK], "lost_lock is not set");
      check(preset_rises == presets && band == band_before, "calibration ran again with relock_en low");
      check(!value[STATUS_CAL_ERROR] && cal_error === 1'b0, "cal_error is raised");
      read(ADDR_RELOCKS, value);
      check(value[7:0] == 0, $sformatf("RELOCKS reads %0d", value[7:0]));
      check(bias_en === 1'b1 && div_rst === 1'b0, "the loop was stopped");
    end else begin
      check(preset_rises > presets, "no recalibration with relock_en high");
      check(locked === 1'b1 && frequency_near(n, 1e-3), "no lock again within 30 us");
      read(ADDR_RELOCKS, value);
      check(value[7:0] == 1, $sformatf("RELOCKS reads %0d, not 1", value[7:0]));
      check(cal_error === 1'b0, "cal_error is raised");
    end
  endtask

  // a band calibrated at the first corner's file, carried to the second and back
  // Each ramp takes 200 us, still far faster than a die can heat by 165 C. The loop lags a frequency ramp
  // in proportion to its rate, and over 20 us band 15 lagged 2.4 ns from slow_cold to slow, so the in-step
  // check judged the ramp's speed and not the hold.
  task automatic held_band();
    int n;
    real lock_us;
    logic [15:0] value;
    n = RATIO_MAX;
    reset_chip();
    watching = 1'b1;
    enable(n, 1'b1);
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, "no lock at the first corner");
    $display("case %s: band %0d at the first corner, lock in %0.2f us", label, band, lock_us);
    for (int step = 1; step <= RAMP_STEPS; step++) #(RAMP_STEP) drift = real'(step) / RAMP_STEPS;
    #10000;
    check(locked === 1'b1 && frequency_near(n, 1e-3), "no lock at the second corner");
    $display("case %s: band %0d at the second corner, vctrl %0.3f V", label, band, core.vctrl);
    for (int step = RAMP_STEPS - 1; step >= 0; step--) #(RAMP_STEP) drift = real'(step) / RAMP_STEPS;
    #10000;
    check(locked === 1'b1 && frequency_near(n, 1e-3), "no lock back at the first corner");
    check(cal_error === 1'b0, "cal_error is raised");
    read(ADDR_RELOCKS, value);
    figure("locked_offset_max_ns", locked_offset_max);
    figure("relocks", value[7:0]);
    $display("case %s: band %0d back at the first corner, %0d relocks, largest offset while locked %0.3f ns",
             label, band, value[7:0], locked_offset_max);
  endtask

  // lock is reached and lost again each time, until cal_error stops the retries
  task automatic cannot_hold();
    int n, presets;
    real lock_us;
    logic [15:0] value;
    n = 23;
    reset_chip();
    watching = 1'b1;
    enable(n, 1'b1);
    for (int slip = 1; slip <= 4; slip++) begin
      wait_lock(40.0, lock_us);
      check(lock_us > 0.0, $sformatf("no lock before slip %0d", slip));
      #2000;
      presets = preset_rises;
      core.u_ring.slip(n);
      #3000;
      if (slip < 4) check(preset_rises == presets + 1, $sformatf("slip %0d does not start relock %0d", slip, slip));
      else check(preset_rises == presets, "a fourth relock runs after cal_error");
      check(cal_error === (slip >= 3), $sformatf("cal_error is %b after relock %0d", cal_error, slip));
      t_enable = $realtime;
    end
    read(ADDR_RELOCKS, value);
    check(value[7:0] == 3, $sformatf("RELOCKS reads %0d, not 3", value[7:0]));
    $display("case %s: %0d relocks, cal_error %b", label, value[7:0], cal_error);
  endtask

  // N 24 to 25 while locked: a new calibration, no relock and no loss
  task automatic ratio_change();
    real lock_us;
    int presets;
    logic [15:0] value;
    reset_chip();
    watching = 1'b1;
    enable(24, 1'b1);
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, "no lock at N = 24");
    #2000;
    presets = preset_rises;
    enable(25, 1'b1);
    wait_lock(30.0, lock_us);
    figure("lock_us", lock_us);
    check(lock_us > 0.0 && preset_rises == presets + 1, "no new calibration and lock at N = 25");
    #3000;
    check(frequency_near(25, 1e-3), $sformatf("clk_out at %0.2f MHz after the write", core.freq / 1e6));
    status(value);
    check(!value[STATUS_LOST_LOCK] && !value[STATUS_CAL_ERROR], $sformatf("STATUS reads %h", value));
    read(ADDR_RELOCKS, value);
    check(value[7:0] == 0, $sformatf("the ratio write counted %0d relocks", value[7:0]));
    $display("case %s: relocked at N = 25 in %0.2f us", label, lock_us);
  endtask

  // refused writes set cfg_error and change nothing
  task automatic bad_writes();
    real lock_us;
    int presets;
    logic [15:0] value, ctrl_before;
    reset_chip();
    watching = 1'b1;
    enable(20, 1'b0);
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, "no lock at N = 20");
    write(ADDR_MON_WINDOW, 16'd64);
    read(ADDR_MON_WINDOW, value);
    check(value == 16'd64, $sformatf("MON_WINDOW reads %0d after writing 64", value));
    read(ADDR_CTRL, ctrl_before);
    presets = preset_rises;
    for (int k = 0; k < 2; k++) begin
      write(ADDR_CTRL, ctrl_word(k == 0 ? 31 : 15, 1'b0));
      status(value);
      check(value[STATUS_CFG_ERROR], $sformatf("N = %0d does not set cfg_error", k == 0 ? 31 : 15));
      read(ADDR_CTRL, value);
      check(value == ctrl_before, $sformatf("CTRL reads %h after a refused write, %h before", value, ctrl_before));
      write(ADDR_STATUS, 16'd1 << STATUS_CFG_ERROR);
      status(value);
      check(!value[STATUS_CFG_ERROR], "cfg_error does not clear");
    end
    for (int k = 0; k < 2; k++) begin
      write(ADDR_MON_WINDOW, k == 0 ? 16'd31 : 16'd257);
      status(value);
      check(value[STATUS_CFG_ERROR], $sformatf("a window of %0d does not set cfg_error", k == 0 ? 31 : 257));
      read(ADDR_MON_WINDOW, value);
      check(value == 16'd64, $sformatf("MON_WINDOW reads %0d after a refused write", value));
      write(ADDR_STATUS, 16'd1 << STATUS_CFG_ERROR);
    end
    check(preset_rises == presets && locked === 1'b1 && locked_rises == 1, "a refused write disturbed the loop");
    $display("case %s: four refused writes", label);
  endtask

  // a self-test count inside, then outside, MON_MIN to MON_MAX
  task automatic monitor_range();
    real lock_us;
    logic [15:0] value;
    reset_chip();
    watching = 1'b1;
    enable(24, 1'b0);
    wait_lock(30.0, lock_us);
    check(lock_us > 0.0, "no lock at N = 24");
    write(ADDR_MON_WINDOW, 16'd64);
    write(ADDR_MON_MIN, 16'd190);
    write(ADDR_MON_MAX, 16'd194);
    #11000;
    read(ADDR_MON_COUNT, value);
    check(value[11:0] >= 191 && value[11:0] <= 193, $sformatf("a 64-cycle count at N = 24 reads %0d, not 192", value[11:0]));
    status(value);
    check(!value[STATUS_MON_FAIL], "mon_fail with the count inside MON_MIN to MON_MAX");
    write(ADDR_MON_MIN, 16'd200);
    write(ADDR_MON_MAX, 16'd210);
    #11000;
    status(value);
    check(value[STATUS_MON_FAIL], "no mon_fail with the count under MON_MIN");
    $display("case %s: mon_fail %b", label, value[STATUS_MON_FAIL]);
  endtask

  // every input known, reset held, then every output looked at
  task automatic reset_test();
    int unknown;
    isolated = 1'b1;
    #1 rst_n = 1'b0;
    repeat (8) @(posedge ref_clk);
    #1;
    unknown = unknown_outputs();
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1;
    if (unknown_outputs() > unknown) unknown = unknown_outputs();
    $display("figure reset_unknowns = %0d", unknown);
    $display("case %s: %0d of 12 outputs unknown", label, unknown);
  endtask

  // RUN ONE CASE
  initial begin
    string which;
    int n;
    if (!$value$plusargs("case=%s", which)) $fatal(1, "no +case");
    if (!$value$plusargs("label=%s", label)) label = which;
    if (!$value$plusargs("ratio=%d", n)) n = 0;
    if (which == "cold") cold_start(n);
    else if (which == "below_band_0") cannot_calibrate(1'b1);
    else if (which == "above_band_15") cannot_calibrate(1'b0);
    else if (which == "boundary") band_boundary(n);
    else if (which == "railed") railed();
    else if (which == "slip") cycle_slip(1'b0);
    else if (which == "slip_relock") cycle_slip(1'b1);
    else if (which == "held_band") held_band();
    else if (which == "cannot_hold") cannot_hold();
    else if (which == "ratio_write") ratio_change();
    else if (which == "bad_writes") bad_writes();
    else if (which == "mon_fail") monitor_range();
    else if (which == "reset") reset_test();
    else $fatal(1, "unknown case %s", which);
    $display("case %s: %s, %0d checks, %0d failed", label, failures == 0 ? "pass" : "fail", checks, failures);
    $display("ran %s failures %0d", label, failures);
    $finish;
  end
endmodule
