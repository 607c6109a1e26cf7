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

  real first_extra;   // edges after N that the first output waits for after release
  real delay;         // oscillator crossing to fb, through the output buffer's clk
  real target;

  task automatic refresh();
    first_extra = get("mmd_first_extra");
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
  end

  always @(drift) refresh();

  // COUNTING
  // The reset synchroniser lets the chain go on the first oscillator edge after release.
  always begin
    fb = 1'b0;
    wait (div_rst === 1'b0);
    target = $floor(phase_now()) + 1.0 + 16 + r + first_extra - 1.0;
    fork : counting
      forever begin
        wait_phase(target);
        #(delay * 1e9) fb = 1'b1;
        #(1e9 / freq) fb = 1'b0;
        target += 16 + r;
      end
      wait (div_rst !== 1'b0);
    join_any
    disable counting;
  end
endmodule
