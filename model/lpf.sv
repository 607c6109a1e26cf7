`timescale 1ns/1fs

module lpf #(
  parameter real STEP = 0.5e-9,       // longest trapezoidal step, s: with C2 and C3 halved, 1 ns left 23 uV of error
  parameter real FINE_SPAN = 16e-9    // after an input changes, steps are a quarter as long for this span
) (
  input  real        current,   // pump current into vcp
  input  real        scale,     // bias share
  input  logic       preset,
  input  logic       boost,
  input  logic [3:0] plev,
  output real        vcp,
  output real        vctrl
);
  import model_params::*;

  real r, r3, c1, c2, c3, c_b, m;
  real r_mult, r_mult_boost, i_limit, i_limit_boost;
  real level [0:15];
  real rout [0:15];
  real i_source, i_sink;

  // STATE
  // q is node A less node B's move from rest, so C1 holds q less that rest level;
  // u is node B's move from rest, where M1 carries Ib.
  real v2, v3, q, u;
  real t_last;
  real t_change = -1.0;   // last change of an input

  // inputs as they stood since t_last
  real held_current, held_scale;
  logic held_preset, held_boost;
  logic [3:0] held_plev;
  int setting = 0;   // counts changes of every input but the pump current

  // d(state)/dt = jac * state + inflow, state = (vcp, vctrl, q, u)
  real jac [0:3][0:3];
  real inflow [0:3];

  // state after a step = inverse * (ahead * state + h * inflow)
  real inverse [0:3][0:3];
  real ahead [0:3][0:3];
  real cached_h = -1.0;
  int cached_mode = -1;
  int cached_setting = -1;

  task automatic refresh();
    r = get("lpf_r");
    r3 = get("lpf_r3");
    c1 = get("lpf_c1");
    c2 = get("lpf_c2");
    c3 = get("lpf_c3");
    c_b = get("lpf_c_b");
    m = get("lpf_m");
    r_mult = get("lpf_r_mult");
    r_mult_boost = get("lpf_r_mult_boost");
    i_limit = get("lpf_i_limit");
    i_limit_boost = get("lpf_i_limit_boost");
    for (int code = 0; code < 16; code++) begin
      level[code] = indexed("preset_level", code);
      rout[code] = indexed("preset_rout", code);
    end
    i_source = get("preset_i_source");
    i_sink = get("preset_i_sink");
    setting++;
  endtask

  // MULTIPLIER
  // M1 carries Ib + gm u and cuts off at u = -Ib/gm, the class-A limit.
  function automatic real gm();
    return held_scale / ((m + 1.0) * (held_boost ? r_mult_boost : r_mult));
  endfunction

  function automatic real ib();
    return held_scale * (held_boost ? i_limit_boost : i_limit) / (m + 1.0);
  endfunction

  function automatic bit class_a_on();
    return gm() * u > -ib();
  endfunction

  // PRESET DRIVER
  // Thevenin source of its code's level and output resistance, limited in current both ways.
  function automatic real drive();
    return (level[held_plev] - v3) / rout[held_plev];
  endfunction

  function automatic int drive_mode();
    if (drive() > i_source * held_scale) return 1;
    if (drive() < -i_sink * held_scale) return 2;
    return 0;
  endfunction

  // NETWORK
  task automatic equations();
    for (int row = 0; row < 4; row++)
      for (int col = 0; col < 4; col++) jac[row][col] = 0.0;

    if (held_preset) begin
      // Node A is tied to vctrl and node B held at rest, so C1 loads vctrl directly. The logic ends
      // boost here, before the release, so node B's fall to its unboosted rest moves no state.
      jac[0][0] = -(1.0 / r + 1.0 / r3) / c2;
      jac[0][1] = (1.0 / r + 1.0 / r3) / c2;
      jac[1][0] = (1.0 / r + 1.0 / r3) / (c3 + c1);
      jac[1][1] = -(1.0 / r + 1.0 / r3) / (c3 + c1);
      if (drive_mode() == 0) jac[1][1] -= 1.0 / (rout[held_plev] * (c3 + c1));
    end else begin
      jac[0][0] = -(1.0 / r + 1.0 / r3) / c2;
      jac[0][1] = 1.0 / (r3 * c2);
      jac[0][2] = 1.0 / (r * c2);
      jac[0][3] = 1.0 / (r * c2);
      jac[1][0] = 1.0 / (r3 * c3);
      jac[1][1] = -1.0 / (r3 * c3);
      jac[2][0] = 1.0 / (r * c1);
      jac[2][2] = -1.0 / (r * c1);
      jac[2][3] = (-1.0 / r - (class_a_on() ? m * gm() : 0.0)) / c1;
      jac[3][0] = 1.0 / (r * c_b);
      jac[3][2] = -1.0 / (r * c_b);
      jac[3][3] = (-1.0 / r - (class_a_on() ? (m + 1.0) * gm() : 0.0)) / c_b;
    end
  endtask

  task automatic inflows();
    inflow[0] = held_current / c2;
    inflow[1] = 0.0;
    inflow[2] = 0.0;
    inflow[3] = 0.0;
    if (held_preset) begin
      case (drive_mode())
        0: inflow[1] = level[held_plev] / (rout[held_plev] * (c3 + c1));
        1: inflow[1] = i_source * held_scale / (c3 + c1);
        2: inflow[1] = -i_sink * held_scale / (c3 + c1);
      endcase
    end else if (!class_a_on()) begin
      // M1 off: node B takes Ib, and the mirror's matched source M Ib goes into node A
      inflow[2] = m * ib() / c1;
      inflow[3] = (m + 1.0) * ib() / c_b;
    end
  endtask

  // STEP MATRICES, Gauss-Jordan with partial pivoting on I - h/2 jac
  task automatic factor(input real h);
    real work [0:3][0:3];
    real pivot_value, swap;
    int pivot;
    for (int row = 0; row < 4; row++)
      for (int col = 0; col < 4; col++) begin
        work[row][col] = (row == col ? 1.0 : 0.0) - h / 2 * jac[row][col];
        ahead[row][col] = (row == col ? 1.0 : 0.0) + h / 2 * jac[row][col];
        inverse[row][col] = row == col ? 1.0 : 0.0;
      end
    for (int col = 0; col < 4; col++) begin
      pivot = col;
      for (int row = col + 1; row < 4; row++) if ($abs(work[row][col]) > $abs(work[pivot][col])) pivot = row;
      if (work[pivot][col] == 0.0) $fatal(1, "lpf: singular step matrix");
      for (int k = 0; k < 4; k++) begin
        swap = work[col][k]; work[col][k] = work[pivot][k]; work[pivot][k] = swap;
        swap = inverse[col][k]; inverse[col][k] = inverse[pivot][k]; inverse[pivot][k] = swap;
      end
      pivot_value = work[col][col];
      for (int k = 0; k < 4; k++) begin
        work[col][k] /= pivot_value;
        inverse[col][k] /= pivot_value;
      end
      for (int row = 0; row < 4; row++) if (row != col) begin
        pivot_value = work[row][col];
        for (int k = 0; k < 4; k++) begin
          work[row][k] -= pivot_value * work[col][k];
          inverse[row][k] -= pivot_value * inverse[col][k];
        end
      end
    end
  endtask

  // ONE TRAPEZOIDAL STEP
  // The matrices are kept while the step, the mode and every input but the pump current stay
  // the same, as they do between pump pulses.
  task automatic step(input real h);
    int mode;
    real s0, s1, s2, s3, t0, t1, t2, t3;
    mode = held_preset ? 4 + drive_mode() : (class_a_on() ? 1 : 2);
    // Steps that differ by rounding of the time stamps only share their matrices.
    if ($abs(h - cached_h) > 1e-6 * h || mode != cached_mode || setting != cached_setting) begin
      equations();
      factor(h);
      cached_h = h;
      cached_mode = mode;
      cached_setting = setting;
    end
    inflows();
    s0 = v2; s1 = v3; s2 = q; s3 = u;
    t0 = h * inflow[0] + ahead[0][0] * s0 + ahead[0][1] * s1 + ahead[0][2] * s2 + ahead[0][3] * s3;
    t1 = h * inflow[1] + ahead[1][0] * s0 + ahead[1][1] * s1 + ahead[1][2] * s2 + ahead[1][3] * s3;
    t2 = h * inflow[2] + ahead[2][0] * s0 + ahead[2][1] * s1 + ahead[2][2] * s2 + ahead[2][3] * s3;
    t3 = h * inflow[3] + ahead[3][0] * s0 + ahead[3][1] * s1 + ahead[3][2] * s2 + ahead[3][3] * s3;
    v2 = inverse[0][0] * t0 + inverse[0][1] * t1 + inverse[0][2] * t2 + inverse[0][3] * t3;
    v3 = inverse[1][0] * t0 + inverse[1][1] * t1 + inverse[1][2] * t2 + inverse[1][3] * t3;
    if (held_preset) begin
      q = v3;
      u = 0.0;
    end else begin
      q = inverse[2][0] * t0 + inverse[2][1] * t1 + inverse[2][2] * t2 + inverse[2][3] * t3;
      u = inverse[3][0] * t0 + inverse[3][1] * t1 + inverse[3][2] * t2 + inverse[3][3] * t3;
    end
  endtask

  // The network's fastest modes (a few ns) are set off by input steps, so the steps are shortened
  // for a while after each one.
  task automatic advance();
    real span, longest;
    int steps;
    span = `NOW - t_last;
    if (span <= 0.0) return;
    longest = t_last - t_change < FINE_SPAN ? STEP / 4 : STEP;
    steps = $rtoi($ceil(span / longest - 1e-6));
    if (steps < 1) steps = 1;
    for (int n = 0; n < steps; n++) step(span / steps);
    t_last = `NOW;
    vcp = v2;
    vctrl = v3;
  endtask

  function automatic bit setting_change();
    return scale != held_scale || (preset === 1'b1) != held_preset || (boost === 1'b1) != held_boost || plev !== held_plev;
  endfunction

  task automatic take_inputs();
    if (current != held_current || setting_change()) t_change = `NOW;
    // Entering the preset joins node A to vctrl: C3 and C1's node A plate share their charge.
    if (preset === 1'b1 && held_preset !== 1'b1) begin
      v3 = (c3 * v3 + c1 * q) / (c3 + c1);
      q = v3;
      u = 0.0;
      vctrl = v3;
    end
    if (setting_change()) setting++;
    held_current = current;
    held_scale = scale;
    held_preset = preset === 1'b1;
    held_boost = boost === 1'b1;
    held_plev = $isunknown(plev) ? 4'd0 : plev;
  endtask

  // START
  // Every node starts at +vctrl_start (0 V unless given), as after power-up, and node A at
  // +node_a_start where that is given.
  initial begin
    real start, node_a;
    refresh();
    if (!$value$plusargs("vctrl_start=%f", start)) start = 0.0;
    if (!$value$plusargs("node_a_start=%f", node_a)) node_a = start;
    v2 = start;
    v3 = start;
    q = node_a;
    u = 0.0;
    t_last = 0.0;
    vcp = v2;
    vctrl = v3;
    take_inputs();
  end

  always @(drift) begin
    advance();
    refresh();
  end

  always @(current, scale, preset, boost, plev) begin
    advance();
    take_inputs();
  end

  always #(STEP * 1e9) advance();
endmodule
