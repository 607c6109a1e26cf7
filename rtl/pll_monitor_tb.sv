// Directed check of pll_monitor against clean reference and mon clocks.
`timescale 1ns/1ps

module pll_monitor_tb;

  localparam real REF_PERIOD = 40.0;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        mon     = 1'b0;
  logic        start   = 1'b0;
  logic [8:0]  window  = 9'd32;
  logic        done;
  logic [11:0] count;

  real mon_half = 5.333;
  int  failures = 0;

  pll_monitor dut (.*);

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #3.7;
    forever #(mon_half) mon = ~mon;
  end

  // CHECK ONE WINDOW
  task automatic measure(input real mon_mhz, input int cycles, input int expected, input string label);
    mon_half = 500.0 / mon_mhz;
    window   = cycles[8:0];
    repeat (8) @(posedge ref_clk);

    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    @(posedge done);
    @(negedge ref_clk);

    if (count > expected + 1 || count + 1 < expected) begin
      failures++;
      $display("FAIL %s: count %0d, expected %0d +-1", label, count, expected);
    end else
      $display("ok   %s: count %0d, expected %0d +-1", label, count, expected);
  endtask

  // BACK-TO-BACK WINDOWS
  task automatic repeated(input real mon_mhz, input int expected, input int windows);
    int low, high;
    mon_half = 500.0 / mon_mhz;
    window   = 9'd32;
    low  = 4095;
    high = 0;
    repeat (8) @(posedge ref_clk);

    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    repeat (windows) begin
      @(posedge done);
      @(negedge ref_clk) start = 1'b1;
      if (count < low)  low  = count;
      if (count > high) high = count;
      @(negedge ref_clk) start = 1'b0;
    end

    if (high > expected + 1 || low + 1 < expected) begin
      failures++;
      $display("FAIL %0d windows at %.4f MHz: counts %0d to %0d, expected %0d +-1", windows, mon_mhz, low, high, expected);
    end else
      $display("ok   %0d windows at %.4f MHz: counts %0d to %0d, expected %0d +-1", windows, mon_mhz, low, high, expected);
  endtask

  initial begin
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;

    measure(93.75,  32, 120, "N = 30, 32 cycles");
    measure(50.0,   32, 64,  "N = 16, 32 cycles");
    measure(71.875, 32, 92,  "N = 23, 32 cycles");
    measure(93.75, 256, 960, "N = 30, 256 cycles");
    measure(200.0, 256, 2048, "200 MHz, 256 cycles");
    measure(97.3, 32, 125, "97.3 MHz, 32 cycles");

    // Detuned by about 100 ppm, so the sampling phase walks over many windows.
    repeated(93.76, 120, 400);
    repeated(50.003, 64, 400);

    $display("pll_monitor_tb: %0d failures", failures);
    $finish;
  end

endmodule
