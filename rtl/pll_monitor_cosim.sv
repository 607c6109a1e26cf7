// The self-test monitor with a 32-cycle window, on one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps

module pll_monitor_cosim (
  input  logic [3:0]  in,   // ref_clk, mon, rst_n, start
  output logic [12:0] out   // done, count[11:0]
);

  pll_monitor monitor (
    .ref_clk (in[3]),
    .mon     (in[2]),
    .rst_n   (in[1]),
    .start   (in[0]),
    .window  (9'd32),
    .done    (out[12]),
    .count   (out[11:0])
  );

endmodule
