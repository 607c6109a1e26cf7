`timescale 1ns/1fs

module v2i (
  input  real  vctrl,
  input  real  scale,    // bias share
  input  logic preset,   // bypasses the I_fix filter
  output real  itail
);
  import model_params::*;

  real i_fix, vgs, r_v2i, i_max, tau_fix;
  real fixed, t_last;

  task automatic refresh();
    i_fix = get("v2i_i_fix");
    vgs = get("v2i_vgs");
    r_v2i = get("v2i_r");
    i_max = get("v2i_i_max");
    tau_fix = get("v2i_tau_fix");
  endtask

  // itail = I_fix + (vctrl - Vgs)/R_v2i, clamped at I_max
  function automatic real tuning(input real v);
    if (v < vgs) return 0.0;
    if ((v - vgs) / r_v2i > i_max - i_fix) return i_max - i_fix;
    return (v - vgs) / r_v2i;
  endfunction

  // settled itail at a control voltage, with the bias on
  function automatic real itail_at(input real v);
    return i_fix + tuning(v);
  endfunction

  task automatic update();
    if (preset === 1'b1 || $abs(fixed - i_fix * scale) < 1e-12) fixed = i_fix * scale;
    else fixed += (i_fix * scale - fixed) * (1.0 - $exp(-(`NOW - t_last) / tau_fix));
    t_last = `NOW;
    itail = fixed + tuning(vctrl) * scale;
  endtask

  initial begin
    refresh();
    fixed = 0.0;
    t_last = 0.0;
    itail = 0.0;
  end

  always @(drift) refresh();
  always @(vctrl, scale, preset) update();

  // the filter settles over tens of microseconds even when vctrl stands still
  always #10 update();
endmodule
