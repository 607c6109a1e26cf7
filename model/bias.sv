`timescale 1ns/1fs

module bias (
  input  logic en,
  output real  scale   // reference currents as a share of their settled value
);
  import model_params::*;

  real delay, tau;
  real t_enable;

  task automatic refresh();
    delay = get("bias_delay");
    tau = get("bias_tau");
  endtask

  initial begin
    refresh();
    scale = 0.0;
  end

  always @(drift) refresh();

  // START-UP AND SETTLING
  // The share is stepped every tenth of tau until it is within 1 ppm, then held at 1.
  always begin
    wait (en === 1'b1);
    t_enable = `NOW;
    while (en === 1'b1 && scale < 1.0) begin
      if (`NOW - t_enable < delay) scale = 0.0;
      else scale = 1.0 - $exp(-(`NOW - t_enable - delay) / tau);
      if (1.0 - scale < 1e-6) scale = 1.0;
      else #((`NOW - t_enable < delay ? delay - (`NOW - t_enable) : tau / 10.0) * 1e9);
    end
    wait (en !== 1'b1);
    scale = 0.0;
  end
endmodule
