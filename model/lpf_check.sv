`timescale 1ns/1fs

module lpf_check;
  real current = 0.0;
  real scale = 1.0;
  logic preset = 1'b0;
  logic boost = 1'b0;
  logic [3:0] plev = 4'd8;
  real vcp_coarse, vctrl_coarse, vcp_fine, vctrl_fine;

  // the model at its own step and at a step fifty times finer
  lpf coarse (.current, .scale, .preset, .boost, .plev, .vcp(vcp_coarse), .vctrl(vctrl_coarse));
  lpf #(.STEP(0.02e-9)) fine (.current, .scale, .preset, .boost, .plev, .vcp(vcp_fine), .vctrl(vctrl_fine));

  // PUMP CURRENT
  // Lock-sized pulses first, then 100 ns of 230 uA out of the filter, past the multiplier's limit.
  initial begin
    #100 current = 150e-6;
    #0.3 current = 0.0;
    #39.7 current = -150e-6;
    #1.25 current = 0.0;
    #200 current = 120e-6;
    #20 current = 0.0;
    #1000 current = -230e-6;
    #100 current = 0.0;
    #3000 $finish;
  end

  // Both models are brought to each whole nanosecond, where their own steps end too.
  always #1 begin
    coarse.advance();
    fine.advance();
    $display("%.6f %.12e %.12e %.12e %.12e %.6f %.12e %.12e", coarse.t_last * 1e9, coarse.v2, coarse.v3,
             coarse.q, coarse.u, fine.t_last * 1e9, fine.v2, fine.v3);
  end
endmodule
