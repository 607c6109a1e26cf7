// Directed check of pll_ctrl around an idealised oscillator and loop.
`timescale 1ns/1ps

module pll_ctrl_tb;

  import pll_ctrl_pkg::*;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        sel     = 1'b0;
  logic        we      = 1'b0;
  logic [2:0]  addr    = '0;
  logic [15:0] wdata   = '0;
  logic [15:0] rdata;
  logic        mon     = 1'b0;
  logic        late    = 1'b0;
  logic        bias_en, preset, boost, div_rst, pfd_en, locked, cal_error;
  logic [3:0]  plev, band, icp, ratio;

  pll_ctrl dut (.*);

  always #20 ref_clk = ~ref_clk;

  // IDEALISED OSCILLATOR AND LOOP
  // f = 300 MHz x 1.12^band x exp(0.35 /V x (vctrl - 0.85 V)) x speed x drift. After release vctrl
  // relaxes to the lock point with a 400 ns time constant inside 0.45 to 1.25 V.
  real speed = 1.0;
  real drift = 1.0;
  real vctrl = 0.0;
  real f_out = 300.0e6;
  real f_target;
  real v_lock;
  int  failures = 0;
  int  late_force = 0;
  logic saw_low_preset, saw_high_preset;
  logic [3:0] release_level;

  function automatic real frequency(input int b, input real v);
    return 300.0e6 * $pow(1.12, b) * $exp(0.35 * (v - 0.85)) * speed * drift;
  endfunction

  // released code's level less the lock point, in mV
  function automatic real start_error_mv(input int b, input int n);
    return 1000.0 * (0.45 + 0.05 * release_level - 0.85 - $ln(25.0e6 * n / frequency(b, 0.85)) / 0.35);
  endfunction

  // half a code, and one count of the window that chooses between two codes
  function automatic real start_bound_mv(input int n);
    return 25.0 + 1000.0 * $ln(1.0 + 8.0 / (n * LEVEL_COUNT_CYCLES)) / 0.35;
  endfunction

  always #10 begin
    f_target = 25.0e6 * (ratio + 16);
    if (preset)
      vctrl = vctrl + ((0.45 + 0.05 * plev) - vctrl) * 0.15;
    else if (pfd_en) begin
      v_lock = 0.85 + $ln(f_target / frequency(band, 0.85)) / 0.35;
      if (v_lock > 1.25) v_lock = 1.25;
      if (v_lock < 0.45) v_lock = 0.45;
      vctrl = vctrl + (v_lock - vctrl) * 0.025;
    end
    f_out = bias_en ? frequency(band, vctrl) : 0.0;
  end

  always begin
    if (f_out > 1.0e6) #(4.0e9 / f_out) mon = ~mon;
    else               #10;
  end

  // A loop more than 0.5 % off slips, and the detector then flags late every cycle.
  always @(posedge ref_clk) begin
    #3.5;
    late = late_force > 0 || (pfd_en && (f_out > f_target * 1.005 || f_out < f_target * 0.995));
    if (late_force > 0) late_force--;
  end

  // RELEASE ON ONE EDGE, BOOST ENDED BEFORE IT
  logic last_div_rst = 1'b1, last_pfd_en = 1'b0, last_preset = 1'b0, last_boost = 1'b0;
  int   boost_low_edges = 0;
  int   releases = 0;
  int   boost_faults = 0;
  always @(posedge ref_clk) begin
    #1;
    boost_low_edges = boost ? 0 : last_boost ? 0 : boost_low_edges + 1;
    if (!div_rst && last_div_rst) begin
      releases++;
      if (boost || boost_low_edges != BOOST_SETTLE_CYCLES) begin
        boost_faults++;
        $display("FAIL %t: release with boost %b, %0d edges after its fall", $time, boost, boost_low_edges);
      end
    end
    if (boost && (pfd_en || !preset)) begin
      boost_faults++;
      $display("FAIL %t: boost high with pfd_en %b and preset %b", $time, pfd_en, preset);
    end
    if ((div_rst != last_div_rst) != (pfd_en != last_pfd_en) ||
        (!div_rst && last_div_rst && (preset || !last_preset))) begin
      failures++;
      $display("FAIL %t: div_rst, pfd_en and preset did not change on one edge", $time);
    end
    if (!div_rst && last_div_rst)    release_level   = plev;
    if (preset && plev == PLEV_LOW)  saw_low_preset  = 1'b1;
    if (preset && plev == PLEV_HIGH) saw_high_preset = 1'b1;
    last_div_rst = div_rst;
    last_pfd_en  = pfd_en;
    last_preset  = preset;
    last_boost   = boost;
  end

  // REGISTER PORT
  task automatic write_reg(input logic [2:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    sel = 1'b1; we = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk);
    sel = 1'b0; we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    sel = 1'b1; we = 1'b0; addr = a;
    @(negedge ref_clk);
    sel = 1'b0;
    d = rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input int n, input logic relock_on, input logic restart);
    ctrl_word = '0;
    ctrl_word[CTRL_ENABLE] = 1'b1;
    ctrl_word[CTRL_RATIO_LSB +: CTRL_RATIO_W] = 5'(n);
    ctrl_word[CTRL_RELOCK_EN] = relock_on;
    ctrl_word[CTRL_RESTART] = restart;
  endfunction

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %t: %s", $time, what);
    end else
      $display("ok   %s", what);
  endtask

  task automatic fresh_reset(input real new_speed);
    speed = new_speed; drift = 1.0; vctrl = 0.0;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    saw_low_preset = 1'b0; saw_high_preset = 1'b0;
  endtask

  // Waits for locked or cal_error, and returns the time from the call in microseconds.
  task automatic wait_outcome(input real limit_us, output real took_us);
    real t0;
    t0 = $realtime;
    while (!locked && !cal_error && $realtime - t0 < limit_us * 1000.0) @(posedge ref_clk);
    took_us = ($realtime - t0) / 1000.0;
  endtask

  logic [15:0] value;
  real         took;
  int          expected_band;
  int          n;
  int          cold_ratios [3] = '{30, 16, 23};

  initial begin
    // RESET VALUES
    #0.5 rst_n = 1'b0;
    #0.5;
    check(^{rdata, bias_en, preset, boost, plev, band, icp, ratio, div_rst, pfd_en, locked, cal_error} !== 1'bx,
          "every output known in reset");
    fresh_reset(1.0);
    read_reg(ADDR_CTRL, value);      check(value == 16'h0020, "CTRL after reset reads N = 16, disabled");
    read_reg(ADDR_MON_WINDOW, value); check(value == 16'd32, "MON_WINDOW after reset reads 32");
    read_reg(ADDR_MON_MAX, value);   check(value == 16'd4095, "MON_MAX after reset reads 4095");
    read_reg(ADDR_STATUS, value);    check(value == {ICP_RESET, BAND_RESET, 8'h00}, "STATUS after reset reads band 8 and its table code");

    // COLD START, N = 30, 16, 23
    for (int i = 0; i < 3; i++) begin
      n = cold_ratios[i];
      fresh_reset(1.0);
      write_reg(ADDR_CTRL, ctrl_word(n, 1'b0, 1'b0));
      wait_outcome(60.0, took);
      expected_band = $rtoi($floor($ln(25.0e6 * n / 300.0e6) / $ln(1.12) + 0.5));
      check(locked && !cal_error && !boost, $sformatf("N = %0d locks in %.2f us, band %0d (nearest %0d)",
            n, took, band, expected_band));
      check(took < 30.0 && (band == expected_band || band == expected_band + 1 || band + 1 == expected_band),
            $sformatf("N = %0d within 30 us and a band next to the nearest", n));
      check($abs(start_error_mv(band, n)) <= start_bound_mv(n),
            $sformatf("N = %0d released from code %0d, %.1f mV from the lock point", n, release_level,
                      start_error_mv(band, n)));
    end

    // CTRL WRITE WITH THE SAME RATIO
    write_reg(ADDR_CTRL, ctrl_word(23, 1'b1, 1'b0));
    repeat (3) @(posedge ref_clk);
    check(locked && pfd_en, "a CTRL write that keeps the ratio keeps lock");

    // RATIO WRITE WHILE LOCKED
    write_reg(ADDR_CTRL, ctrl_word(24, 1'b1, 1'b0));
    check(!locked && div_rst && !pfd_en, "ratio write restarts calibration with locked low");
    wait_outcome(60.0, took);
    read_reg(ADDR_STATUS, value);
    check(locked && !value[STATUS_LOST_LOCK], $sformatf("N = 24 relocks in %.2f us, lost_lock clear", took));
    read_reg(ADDR_RELOCKS, value);
    check(value == 0, "a ratio write counts no relock");

    // END BANDS
    fresh_reset(1.40);
    write_reg(ADDR_CTRL, ctrl_word(16, 1'b0, 1'b0));
    wait_outcome(80.0, took);
    check(locked && !cal_error && band == 0 && release_level < PLEV_CENTRE &&
          $abs(start_error_mv(band, 16)) <= start_bound_mv(16),
          $sformatf("band 0 above the target at plev 8: released from code %0d, locks in %.2f us", release_level, took));

    fresh_reset(1.70);
    write_reg(ADDR_CTRL, ctrl_word(16, 1'b0, 1'b0));
    wait_outcome(80.0, took);
    check(cal_error && !locked && band == 0 && saw_low_preset,
          $sformatf("target beyond band 0: cal_error after %.2f us", took));

    // Band 15 reads exactly 4N at the preset.
    fresh_reset(750.0 / (300.0 * $pow(1.12, 15)));
    write_reg(ADDR_CTRL, ctrl_word(30, 1'b0, 1'b0));
    wait_outcome(80.0, took);
    check(locked && !cal_error && band == 15 && !saw_high_preset, "band 15 on target keeps band 15 and never goes to plev 15");

    fresh_reset(0.30);
    write_reg(ADDR_CTRL, ctrl_word(30, 1'b0, 1'b0));
    wait_outcome(80.0, took);
    check(cal_error && !locked && band == 15 && saw_high_preset,
          $sformatf("target beyond band 15: cal_error after %.2f us", took));

    // Band 0 at the 0.45 V clamp runs 1.5 % fast: the windows read 64 to 66 at N = 16 while it slips.
    fresh_reset(1.5567);
    write_reg(ADDR_CTRL, ctrl_word(16, 1'b0, 1'b0));
    repeat (1500) @(posedge ref_clk);
    check(cal_error && !locked && dut.cal_count >= 63 && dut.cal_count <= 65,
          $sformatf("a loop railed 1.5 %% off counts %0d and never locks", dut.cal_count));

    // LOSS WITHOUT RELOCK
    fresh_reset(1.0);
    write_reg(ADDR_CTRL, ctrl_word(24, 1'b0, 1'b0));
    wait_outcome(60.0, took);
    drift = 1.25;
    repeat (200) @(posedge ref_clk);
    read_reg(ADDR_STATUS, value);
    check(!locked && value[STATUS_LOST_LOCK] && pfd_en && !preset && !cal_error,
          "with relock_en low a loss sets lost_lock and nothing else");
    write_reg(ADDR_STATUS, 16'(1 << STATUS_LOST_LOCK));
    read_reg(ADDR_STATUS, value);
    check(!value[STATUS_LOST_LOCK], "lost_lock clears on a write of 1");

    // LOSS WITH RELOCK
    fresh_reset(1.0);
    write_reg(ADDR_CTRL, ctrl_word(24, 1'b1, 1'b0));
    wait_outcome(60.0, took);
    expected_band = band;
    drift = 1.25;
    repeat (200) @(posedge ref_clk);
    wait_outcome(60.0, took);
    read_reg(ADDR_RELOCKS, value);
    check(locked && band != expected_band && value == 1, $sformatf("relock to band %0d, RELOCKS = %0d", band, value));

    // A BAND THAT CANNOT HOLD LOCK
    for (int k = 0; k < 4; k++) begin
      drift = drift > 1.0 ? 0.8 : 1.25;
      repeat (200) @(posedge ref_clk);
      wait_outcome(60.0, took);
      repeat (100) @(posedge ref_clk);
    end
    read_reg(ADDR_RELOCKS, value);
    check(cal_error && value == 3, $sformatf("three relocks raise cal_error and stop, RELOCKS = %0d", value));
    write_reg(ADDR_RELOCKS, 16'd0);
    read_reg(ADDR_RELOCKS, value);
    check(value == 0, "RELOCKS clears on write");

    // LATE PULSES
    fresh_reset(1.0);
    write_reg(ADDR_CTRL, ctrl_word(20, 1'b0, 1'b0));
    wait_outcome(60.0, took);
    @(posedge ref_clk) late_force = 3;
    repeat (40) @(posedge ref_clk);
    read_reg(ADDR_STATUS, value);
    check(!value[STATUS_LOST_LOCK], "three late pulses in a row keep lock");
    @(posedge ref_clk) late_force = 4;
    repeat (8) @(posedge ref_clk);
    read_reg(ADDR_STATUS, value);
    check(value[STATUS_LOST_LOCK] && !locked, "four late pulses in a row lose lock");

    // REFUSED WRITES
    write_reg(ADDR_CTRL, ctrl_word(31, 1'b1, 1'b1));
    write_reg(ADDR_MON_WINDOW, 16'd300);
    read_reg(ADDR_CTRL, value);
    check(value == ctrl_word(20, 1'b0, 1'b0), "a ratio of 31 changes nothing");
    read_reg(ADDR_MON_WINDOW, value);
    check(value == 16'd32, "a window of 300 changes nothing");
    read_reg(ADDR_STATUS, value);
    check(value[STATUS_CFG_ERROR], "refused writes set cfg_error");

    // SELF-TEST
    wait_outcome(60.0, took);
    write_reg(ADDR_MON_WINDOW, 16'd256);
    repeat (40) @(posedge ref_clk);
    write_reg(ADDR_MON_MIN, 16'd639);
    write_reg(ADDR_MON_MAX, 16'd641);
    write_reg(ADDR_STATUS, 16'hffff);
    repeat (600) @(posedge ref_clk);
    read_reg(ADDR_MON_COUNT, value);
    check(value >= 639 && value <= 641, $sformatf("MON_COUNT over 256 cycles at N = 20 reads %0d", value));
    read_reg(ADDR_STATUS, value);
    check(!value[STATUS_MON_FAIL] && !value[STATUS_CFG_ERROR], "no mon_fail inside MON_MIN to MON_MAX");
    write_reg(ADDR_MON_MAX, 16'd600);
    repeat (600) @(posedge ref_clk);
    read_reg(ADDR_STATUS, value);
    check(value[STATUS_MON_FAIL], "mon_fail above MON_MAX");

    // OVERRIDES
    write_reg(ADDR_OVERRIDE, 16'h00c5);
    write_reg(ADDR_CTRL, ctrl_word(20, 1'b0, 1'b1) | 16'(1 << CTRL_BAND_OVR) | 16'(1 << CTRL_ICP_OVR));
    repeat (100) @(posedge ref_clk);
    check(band == 5 && icp == 12 && pfd_en, "band and pump overrides bypass the search and the table");

    // DISABLE
    write_reg(ADDR_CTRL, 16'(20 << CTRL_RATIO_LSB));
    @(posedge ref_clk); #1;
    check(!bias_en && !pfd_en && div_rst && !locked && !preset && !boost, "disable turns the core off");

    check(releases >= 10 && boost_faults == 0,
          $sformatf("boost low %0d cycles before each of %0d releases, and only with preset high", BOOST_SETTLE_CYCLES, releases));

    $display("pll_ctrl_tb: %0d failures", failures);
    $finish;
  end

endmodule
