// Counts rising edges of mon over a window of reference cycles.
`timescale 1ns/1ps

module pll_monitor (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        mon,
  input  logic        start,
  input  logic [8:0]  window,
  output logic        done,
  output logic [11:0] count
);

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    for (int i = 0; i < 12; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  // MON DOMAIN
  // Reset is released through two mon flops so that the counter leaves it cleanly. Only differences of the
  // count are read, so its start value does not matter.
  logic [1:0]  mon_reset_sync;
  logic        mon_rst_n;
  logic [11:0] mon_binary;
  logic [11:0] mon_next;
  logic [11:0] mon_gray;

  always_ff @(posedge mon or negedge rst_n)
    if (!rst_n) mon_reset_sync <= 2'b00;
    else        mon_reset_sync <= {mon_reset_sync[0], 1'b1};

  assign mon_rst_n = mon_reset_sync[1];
  assign mon_next  = mon_binary + 12'd1;

  always_ff @(posedge mon or negedge mon_rst_n)
    if (!mon_rst_n) begin
      mon_binary <= '0;
      mon_gray   <= '0;
    end else begin
      mon_binary <= mon_next;
      mon_gray   <= mon_next ^ (mon_next >> 1);
    end

  // SYNCHRONISER
  // One bit of mon_gray changes per mon edge, so a sample caught mid-change reads the old or the new count.
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] sampled;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= mon_gray;
      gray_sync <= gray_meta;
    end

  assign sampled = gray_to_binary(gray_sync);

  // WINDOW
  logic        running;
  logic [8:0]  remaining;
  logic [11:0] first;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      running   <= 1'b0;
      remaining <= '0;
      first     <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;

      if (running) begin
        if (remaining <= 9'd1) begin
          count   <= sampled - first;
          done    <= 1'b1;
          running <= 1'b0;
        end else
          remaining <= remaining - 9'd1;
      end

      if (start) begin
        first     <= sampled;
        remaining <= window;
        running   <= 1'b1;
      end
    end

endmodule
