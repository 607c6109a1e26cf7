// Sequencer, band and preset level search, pump trim, lock detection, self-test and registers of the PLL.
`timescale 1ns/1ps

module pll_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  input  logic        mon,
  input  logic        late,
  output logic        bias_en,
  output logic        preset,
  output logic        boost,
  output logic [3:0]  plev,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic [3:0]  ratio,
  output logic        div_rst,
  output logic        pfd_en,
  output logic        locked,
  output logic        cal_error
);

  import pll_ctrl_pkg::*;

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    PRESET,
    SETTLE,
    COUNT,
    TABLE,
    RELEASE,
    ACQUIRE,
    CHECK,
    LOCKED
  } state_t;

  typedef enum logic [2:0] {
    SEARCH,
    NEIGHBOUR,
    LEVEL_SEARCH,
    LEVEL_TRIAL,
    LEVEL_NEIGHBOUR
  } step_t;

  // REGISTERS
  logic        enable;
  logic [4:0]  divide;
  logic        relock_en;
  logic        band_ovr;
  logic        icp_ovr;
  logic [3:0]  band_ovr_value;
  logic [3:0]  icp_ovr_value;
  logic [8:0]  mon_window;
  logic [11:0] mon_min;
  logic [11:0] mon_max;
  logic [11:0] mon_count;
  logic [7:0]  relocks;
  logic        lost_lock;
  logic        cfg_error;
  logic        mon_fail;
  logic        cal_done;

  // SEQUENCER
  state_t      state;
  step_t       step;
  logic [1:0]  bit_index;
  logic [5:0]  timer;
  logic        bypass;          // band from OVERRIDE, no search
  logic [3:0]  trial_band;      // last search trial
  logic [3:0]  trial_level;
  logic [11:0] trial_count;
  logic [1:0]  level_bit;
  logic [5:0]  windows;         // since release
  logic        waiting;         // released, no lock yet
  logic [1:0]  good_windows;
  logic        window_late;
  logic [2:0]  late_run;
  logic        late_sample;

  // RELOCK BUDGET
  logic [4:0]  span_phase;
  logic [10:0] newer_age;       // spans of 32 cycles since the last relock
  logic [10:0] older_age;       // and since the one before, RELOCK_SPAN meaning long ago

  // MONITORS
  logic        cal_start;
  logic [8:0]  cal_window;
  logic        cal_window_done;
  logic [11:0] cal_count;
  logic        self_start;
  logic        self_window_done;
  logic [11:0] self_count;
  logic        self_running;
  logic        self_all_locked;

  // WRITE DECODE
  logic        write;
  logic [4:0]  wdata_ratio;
  logic        ratio_ok;
  logic        window_ok;
  logic        ctrl_write;
  logic        start_request;
  logic        stop_request;

  assign write       = sel && we;
  assign wdata_ratio = wdata[CTRL_RATIO_LSB +: CTRL_RATIO_W];
  assign ratio_ok    = wdata_ratio >= RATIO_MIN && wdata_ratio <= RATIO_MAX;
  assign window_ok   = wdata >= WINDOW_MIN && wdata <= WINDOW_MAX;
  assign ctrl_write  = write && addr == ADDR_CTRL && ratio_ok;

  assign start_request = ctrl_write && wdata[CTRL_ENABLE] &&
                         (!enable || wdata[CTRL_RESTART] || wdata_ratio != divide);
  assign stop_request  = ctrl_write && !wdata[CTRL_ENABLE] && enable;

  // TABLE's length, so that with RELEASE's one cycle the release comes BOOST_SETTLE_CYCLES after boost's fall
  localparam logic [5:0] TABLE_CYCLES = 6'(BOOST_SETTLE_CYCLES - 2);

  if (BOOST_SETTLE_CYCLES < 2 || BOOST_SETTLE_CYCLES > 65)
    $error("BOOST_SETTLE_CYCLES lies outside 2 to 65");

  // COUNT AGAINST 4N
  logic [11:0] target;
  logic [11:0] cal_distance;
  logic [11:0] trial_distance;
  logic        cal_above;
  logic        cal_near;
  logic        neighbour_nearer;
  logic [3:0]  kept_band;
  logic [11:0] kept_count;
  logic [11:0] band_count;
  logic [3:0]  first_level;
  step_t       first_step;
  logic [11:0] level_target;
  logic        level_above;
  logic        level_end;
  logic        level_missed;
  logic        level_nearer;

  assign target = {5'd0, divide, 2'b00};

  function automatic logic [11:0] distance(input logic [11:0] value, input logic [11:0] reference);
    distance = value > reference ? value - reference : reference - value;
  endfunction

  assign cal_distance     = distance(cal_count, target);
  assign trial_distance   = distance(trial_count, target);
  assign cal_above        = cal_count > target;
  assign cal_near         = cal_distance <= 12'd1;
  assign neighbour_nearer = cal_distance < trial_distance;
  assign kept_band        = neighbour_nearer ? band : trial_band;
  assign kept_count       = neighbour_nearer ? cal_count : trial_count;

  // PRESET LEVEL SEARCH
  // Code 8's count of the chosen band sets the first step. A count of exactly 4N in a 32-cycle window
  // ends the binary steps there, so that a step is never taken on a count that cannot tell the side.
  assign band_count  = step == NEIGHBOUR ? kept_count : cal_count;
  assign first_level = band_count == target ? PLEV_CENTRE : band_count > target ? 4'd4 : 4'd12;
  assign first_step  = step_t'(band_count == target ? LEVEL_TRIAL : LEVEL_SEARCH);

  // the last two counts use the longer window, against its own target
  assign level_target = target * 12'(LEVEL_WINDOW_RATIO);
  assign level_above  = cal_count > level_target;
  assign level_end    = level_above ? plev == PLEV_LOW : plev == PLEV_HIGH;
  assign level_nearer = distance(cal_count, level_target) < distance(trial_count, level_target);

  // An end band is missed only when its end code is still more than one 32-cycle count beyond 4N.
  assign level_missed = (band == 4'd0 && plev == PLEV_LOW &&
                         cal_count > level_target + 12'(LEVEL_WINDOW_RATIO)) ||
                        (band == 4'd15 && plev == PLEV_HIGH &&
                         cal_count + 12'(LEVEL_WINDOW_RATIO) < level_target);

  // LATE FLAG
  // late settles 3.5 ns after a reference edge and holds until 0.25 ns after the next, so it is
  // sampled at mid-cycle.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) late_sample <= 1'b0;
    else        late_sample <= late;

  logic late_now;
  logic late_in_window;
  logic tracking;
  logic good_window;
  logic loss;
  logic relock;
  logic relock_last;

  assign late_now       = late_sample && pfd_en;
  assign late_in_window = window_late || late_now;
  assign tracking       = state == ACQUIRE || state == CHECK || state == LOCKED;
  assign good_window    = cal_near && !late_in_window;

  assign loss = state == LOCKED &&
                ((cal_window_done && !cal_near) || (late_now && late_run == LATE_LIMIT - 1));

  // A loss recalibrates only with relock_en and while no calibration error stands. The third relock
  // within the span still runs, but raises cal_error, so there is no fourth.
  assign relock      = loss && relock_en && !cal_error && !start_request && !stop_request;
  assign relock_last = newer_age < RELOCK_SPAN && older_age < RELOCK_SPAN;

  // CALIBRATION MONITOR
  // Windows after release run back to back with one reference cycle between them.
  assign cal_start = (state == SETTLE && timer == 6'd0) || state == RELEASE ||
                     (tracking && cal_window_done && !relock && !start_request && !stop_request);

  assign cal_window = state == SETTLE && (step == LEVEL_TRIAL || step == LEVEL_NEIGHBOUR) ?
                      9'(LEVEL_COUNT_CYCLES) : 9'(COUNT_CYCLES);

  pll_monitor cal_monitor (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .mon     (mon),
    .start   (cal_start),
    .window  (cal_window),
    .done    (cal_window_done),
    .count   (cal_count)
  );

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      step         <= SEARCH;
      bit_index    <= 2'd3;
      timer        <= '0;
      bypass       <= 1'b0;
      trial_band   <= BAND_RESET;
      trial_level  <= PLEV_CENTRE;
      trial_count  <= '0;
      level_bit    <= 2'd2;
      windows      <= '0;
      waiting      <= 1'b0;
      good_windows <= '0;
      window_late  <= 1'b0;
      late_run     <= '0;
      bias_en      <= 1'b0;
      preset       <= 1'b0;
      boost        <= 1'b0;
      plev         <= PLEV_CENTRE;
      band         <= BAND_RESET;
      icp          <= ICP_RESET;
      div_rst      <= 1'b1;
      pfd_en       <= 1'b0;
      locked       <= 1'b0;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
    end else begin

      // late bookkeeping
      if (!late_now)
        late_run <= '0;
      else if (late_run != LATE_LIMIT)
        late_run <= late_run + 3'd1;

      if (cal_window_done)
        window_late <= 1'b0;
      else if (late_now)
        window_late <= 1'b1;

      if (stop_request) begin
        state    <= IDLE;
        bias_en  <= 1'b0;
        preset   <= 1'b0;
        boost    <= 1'b0;
        plev     <= PLEV_CENTRE;
        div_rst  <= 1'b1;
        pfd_en   <= 1'b0;
        locked   <= 1'b0;
        cal_done <= 1'b0;
        waiting  <= 1'b0;

      // Every calibration starts here. A bias that is already on skips its wait.
      end else if (start_request || relock) begin
        state    <= BIAS;
        timer    <= bias_en ? 6'd0 : 6'(BIAS_CYCLES - 1);
        bias_en  <= 1'b1;
        preset   <= 1'b0;
        boost    <= 1'b0;
        div_rst  <= 1'b1;
        pfd_en   <= 1'b0;
        locked   <= 1'b0;
        cal_done <= 1'b0;
        waiting  <= 1'b0;
        if (start_request)
          cal_error <= 1'b0;
        else if (relock_last)
          cal_error <= 1'b1;

      end else begin
        case (state)

          IDLE: ;

          BIAS:
            if (timer != 6'd0)
              timer <= timer - 6'd1;
            else begin
              state     <= PRESET;
              timer     <= 6'(PRESET_CYCLES - 1);
              preset    <= 1'b1;
              boost     <= 1'b1;
              plev      <= PLEV_CENTRE;
              bypass    <= band_ovr;
              band      <= band_ovr ? band_ovr_value : 4'b1000;
              step      <= SEARCH;
              bit_index <= 2'd3;
            end

          PRESET:
            if (timer != 6'd0)
              timer <= timer - 6'd1;
            else if (bypass) begin
              state <= TABLE;
              timer <= TABLE_CYCLES;
              boost <= 1'b0;
            end else begin
              state <= SETTLE;
              timer <= 6'(SETTLE_CYCLES - 1);
            end

          SETTLE:
            if (timer != 6'd0)
              timer <= timer - 6'd1;
            else
              state <= COUNT;

          COUNT:
            if (cal_window_done)
              case (step)

                // Binary search. A count above 4N means the band runs fast.
                SEARCH:
                  if (bit_index != 2'd0) begin
                    if (cal_above)
                      band[bit_index] <= 1'b0;
                    band[bit_index - 2'd1] <= 1'b1;
                    bit_index <= bit_index - 2'd1;
                    state     <= SETTLE;
                    timer     <= 6'(SETTLE_CYCLES - 1);
                  end else begin
                    trial_band  <= band;
                    trial_count <= cal_count;
                    // band 15 has no neighbour above it
                    if (band == 4'd15 && !cal_above) begin
                      plev      <= first_level;
                      step      <= first_step;
                      level_bit <= 2'd2;
                      state     <= SETTLE;
                      timer     <= 6'(LEVEL_SETTLE_CYCLES - 1);
                    end else begin
                      band  <= cal_above ? band - 4'd1 : band + 4'd1;
                      step  <= NEIGHBOUR;
                      state <= SETTLE;
                      timer <= 6'(SETTLE_CYCLES - 1);
                    end
                  end

                // Keep the nearer of the last trial and its neighbour. A tie keeps the trial.
                NEIGHBOUR: begin
                  band      <= kept_band;
                  plev      <= first_level;
                  step      <= first_step;
                  level_bit <= 2'd2;
                  state     <= SETTLE;
                  timer     <= 6'(LEVEL_SETTLE_CYCLES - 1);
                end

                // Binary steps over the codes, as for the band, down to an odd code or to a code that
                // reads exactly 4N.
                LEVEL_SEARCH: begin
                  if (cal_count != target) begin
                    if (cal_above)
                      plev[level_bit] <= 1'b0;
                    plev[level_bit - 2'd1] <= 1'b1;
                    level_bit <= level_bit - 2'd1;
                  end
                  if (cal_count == target || level_bit == 2'd1)
                    step <= LEVEL_TRIAL;
                  state <= SETTLE;
                  timer <= 6'(LEVEL_SETTLE_CYCLES - 1);
                end

                // The trial code is counted again in the longer window, and then its neighbour on the
                // target's side, unless the trial is an end code.
                LEVEL_TRIAL: begin
                  trial_level <= plev;
                  trial_count <= cal_count;
                  if (level_end) begin
                    if (level_missed)
                      cal_error <= 1'b1;
                    state <= TABLE;
                    timer <= TABLE_CYCLES;
                    boost <= 1'b0;
                  end else begin
                    plev  <= level_above ? plev - 4'd1 : plev + 4'd1;
                    step  <= LEVEL_NEIGHBOUR;
                    state <= SETTLE;
                    timer <= 6'(LEVEL_SETTLE_CYCLES - 1);
                  end
                end

                // Keep the nearer code. A tie keeps the trial.
                LEVEL_NEIGHBOUR: begin
                  if (!level_nearer)
                    plev <= trial_level;
                  state <= TABLE;
                  timer <= TABLE_CYCLES;
                  boost <= 1'b0;
                end

                default: begin
                  state <= TABLE;
                  timer <= TABLE_CYCLES;
                  boost <= 1'b0;
                end
              endcase

          // Boost is already low here, and the preset holds node A while node B settles.
          TABLE: begin
            icp <= icp_ovr ? icp_ovr_value : ICP_TABLE[4*band +: 4];
            if (timer != 6'd0)
              timer <= timer - 6'd1;
            else
              state <= RELEASE;
          end

          // The divider reset opens, the detector is enabled and vctrl is freed on one edge, which
          // also starts the first window.
          RELEASE: begin
            preset       <= 1'b0;
            div_rst      <= 1'b0;
            pfd_en       <= 1'b1;
            cal_done     <= 1'b1;
            state        <= ACQUIRE;
            windows      <= '0;
            waiting      <= 1'b1;
            good_windows <= '0;
          end

          ACQUIRE:
            if (cal_window_done) begin
              if (cal_near) begin
                state        <= CHECK;
                good_windows <= '0;
              end
            end

          CHECK:
            if (cal_window_done) begin
              if (!good_window)
                good_windows <= '0;
              else if (good_windows == 2'(LOCK_WINDOWS - 1)) begin
                locked  <= 1'b1;
                waiting <= 1'b0;
                state   <= LOCKED;
              end else
                good_windows <= good_windows + 2'd1;
            end

          LOCKED:
            if (loss) begin
              locked       <= 1'b0;
              good_windows <= '0;
              state        <= CHECK;
            end

          default: state <= IDLE;
        endcase

        // No lock within the timeout: report it and keep watching for lock.
        if (tracking && cal_window_done && waiting && !(state == CHECK && good_window &&
            good_windows == 2'(LOCK_WINDOWS - 1))) begin
          windows <= windows + 6'd1;
          if (windows == 6'(TIMEOUT_WINDOWS - 1)) begin
            cal_error <= 1'b1;
            waiting   <= 1'b0;
            if (state == ACQUIRE)
              state <= CHECK;
          end
        end
      end
    end

  // RELOCK BUDGET
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      span_phase <= '0;
      newer_age  <= 11'(RELOCK_SPAN);
      older_age  <= 11'(RELOCK_SPAN);
    end else begin
      span_phase <= span_phase + 5'd1;

      if (start_request || stop_request) begin
        newer_age <= 11'(RELOCK_SPAN);
        older_age <= 11'(RELOCK_SPAN);
      end else if (relock) begin
        newer_age <= '0;
        older_age <= newer_age;
      end else if (span_phase == 5'd31) begin
        if (newer_age < RELOCK_SPAN) newer_age <= newer_age + 11'd1;
        if (older_age < RELOCK_SPAN) older_age <= older_age + 11'd1;
      end
    end

  // SELF-TEST MONITOR
  // Windows of MON_WINDOW cycles run back to back while enabled and every count goes to MON_COUNT. Only
  // a window that was locked from start to end is held against MON_MIN and MON_MAX.
  assign self_start = enable && (!self_running || self_window_done);

  pll_monitor self_monitor (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .mon     (mon),
    .start   (self_start),
    .window  (mon_window),
    .done    (self_window_done),
    .count   (self_count)
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      self_running    <= 1'b0;
      self_all_locked <= 1'b0;
    end else begin
      self_running <= enable;
      if (self_start)
        self_all_locked <= locked;
      else if (!locked)
        self_all_locked <= 1'b0;
    end

  // REGISTER WRITES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      divide         <= RATIO_RESET;
      relock_en      <= 1'b0;
      band_ovr       <= 1'b0;
      icp_ovr        <= 1'b0;
      band_ovr_value <= BAND_RESET;
      icp_ovr_value  <= ICP_RESET;
      mon_window     <= WINDOW_RESET;
      mon_min        <= MON_MIN_RESET;
      mon_max        <= MON_MAX_RESET;
      mon_count      <= '0;
      relocks        <= '0;
      lost_lock      <= 1'b0;
      cfg_error      <= 1'b0;
      mon_fail       <= 1'b0;
    end else begin

      if (ctrl_write) begin
        enable    <= wdata[CTRL_ENABLE];
        divide    <= wdata_ratio;
        relock_en <= wdata[CTRL_RELOCK_EN];
        band_ovr  <= wdata[CTRL_BAND_OVR];
        icp_ovr   <= wdata[CTRL_ICP_OVR];
      end

      if (write && addr == ADDR_OVERRIDE) begin
        band_ovr_value <= wdata[OVERRIDE_BAND_LSB +: 4];
        icp_ovr_value  <= wdata[OVERRIDE_ICP_LSB +: 4];
      end

      if (write && addr == ADDR_MON_WINDOW && window_ok)
        mon_window <= wdata[8:0];

      if (write && addr == ADDR_MON_MIN)
        mon_min <= wdata[11:0];

      if (write && addr == ADDR_MON_MAX)
        mon_max <= wdata[11:0];

      // sticky flags, set wins over a clear in the same cycle
      if (write && ((addr == ADDR_CTRL && !ratio_ok) || (addr == ADDR_MON_WINDOW && !window_ok)))
        cfg_error <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[STATUS_CFG_ERROR])
        cfg_error <= 1'b0;

      if (loss)
        lost_lock <= 1'b1;
      else if (write && addr == ADDR_STATUS && wdata[STATUS_LOST_LOCK])
        lost_lock <= 1'b0;

      if (self_window_done) begin
        mon_count <= self_count;
        if (self_all_locked && locked && (self_count < mon_min || self_count > mon_max))
          mon_fail <= 1'b1;
      end else if (write && addr == ADDR_STATUS && wdata[STATUS_MON_FAIL])
        mon_fail <= 1'b0;

      if (write && addr == ADDR_RELOCKS)
        relocks <= {7'd0, relock};
      else if (relock && relocks != 8'hff)
        relocks <= relocks + 8'd1;
    end

  // REGISTER READS
  // rdata is registered: it shows the register read in the previous cycle.
  logic [15:0] status;
  logic [15:0] read_value;

  always_comb begin
    status = '0;
    status[STATUS_LOCKED]           = locked;
    status[STATUS_LOST_LOCK]        = lost_lock;
    status[STATUS_CAL_ERROR]        = cal_error;
    status[STATUS_CFG_ERROR]        = cfg_error;
    status[STATUS_MON_FAIL]         = mon_fail;
    status[STATUS_CAL_DONE]         = cal_done;
    status[STATUS_BAND_LSB +: 4]    = band;
    status[STATUS_ICP_LSB +: 4]     = icp;

    read_value = '0;
    case (addr)
      ADDR_CTRL: begin
        read_value[CTRL_ENABLE]                  = enable;
        read_value[CTRL_RATIO_LSB +: CTRL_RATIO_W] = divide;
        read_value[CTRL_RELOCK_EN]               = relock_en;
        read_value[CTRL_BAND_OVR]                = band_ovr;
        read_value[CTRL_ICP_OVR]                 = icp_ovr;
      end
      ADDR_MON_WINDOW: read_value[8:0]  = mon_window;
      ADDR_MON_MIN:    read_value[11:0] = mon_min;
      ADDR_MON_MAX:    read_value[11:0] = mon_max;
      ADDR_STATUS:     read_value       = status;
      ADDR_MON_COUNT:  read_value[11:0] = mon_count;
      ADDR_RELOCKS:    read_value[7:0]  = relocks;
      ADDR_OVERRIDE: begin
        read_value[OVERRIDE_BAND_LSB +: 4] = band_ovr_value;
        read_value[OVERRIDE_ICP_LSB +: 4]  = icp_ovr_value;
      end
      default: read_value = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                rdata <= '0;
    else if (sel && !we)       rdata <= read_value;

  // N - 16 for N of 16 to 31
  assign ratio = divide[3:0];

endmodule
