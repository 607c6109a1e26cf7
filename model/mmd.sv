`timescale 1ns/1fs

module mmd (
  input  real        phase,
  input  real        freq,
  input  real        stamp,
  input  logic [3:0] r,        // N = 16 + r
  input  logic       div_rst,
  output logic       fb
);
  import model_params::*;

  localparam real POLL = 1e-9;

  real first_base, first_per_ratio;   // the first output after release comes from edge base + per_ratio x N
  real delay;                         // oscillator crossing to fb, through the output buffer's clk
  real target;
  real shift = 0.0;                   // first output moved by this share of a reference period

  task automatic refresh();
    first_base = get("mmd_first_base");
    first_per_ratio = get("mmd_first_per_ratio");
    delay = get("outbuf_delay") + get("mmd_delay");
  endtask

  function automatic real phase_now();
    return phase + freq * (`NOW - stamp);
  endfunction

  task automatic wait_phase(input real goal);
    real left;
    forever begin
      if (freq <= 0.0) @(stamp);
      else begin
        left = (goal - phase_now()) / freq;
        if (left < 1e-15) break;
        #((left < POLL ? left : POLL) * 1e9);
      end
    end
  endtask

  initial begin
    refresh();
    fb = 1'b0;
    if (!$value$plusargs("release_phase=%f", shift)) shift = 0.0;
    if (shift <= -1.0 || shift >= 1.0) $fatal(1, "mmd: +release_phase=%f is not within one reference period", shift);
  end

  always @(drift) refresh();

  // COUNTING
  // Edges are counted from the first one after release, which the reset synchroniser passes.
  always begin
    fb = 1'b0;
    wait (div_rst === 1'b0);
    // A shift moves the first edge by that share of N oscillator cycles, one reference period in lock.
    target = $floor(phase_now()) + first_base + first_per_ratio * (16 + r) + $floor(shift * (16 + r) + 0.5);
    fork : counting
      forever begin
        wait_phase(target);
        // the detector uses only the rising edge, so the pulse is one oscillator period wide
        #(delay * 1e9) fb = 1'b1;
        #(1e9 / (freq > 1e6 ? freq : 1e6)) fb = 1'b0;
        target += 16 + r;
      end
      wait (div_rst !== 1'b0);
    join_any
    disable counting;
  end
endmodule
