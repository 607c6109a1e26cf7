`timescale 1ns/1fs

module ring (
  input  logic [3:0] band,
  input  real        itail,
  output real        phase,   // oscillator cycles at time stamp
  output real        freq,
  output real        stamp    // s
);
  import model_params::*;

  localparam int POINTS = 3;

  real log_tail [0:15][0:POINTS-1];
  real log_f [0:15][0:POINTS-1];
  real slope [0:15][0:POINTS-1];   // d ln f / d ln itail on the segment that ends at each point

  // test hooks: a factor on every band's frequency, and a ceiling (0 for none)
  real pull = 1.0;
  real ceiling = 0.0;

  task automatic refresh();
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < POINTS; k++) begin
        log_tail[b][k] = $ln(indexed2("ring_itail", b, k));
        log_f[b][k] = $ln(indexed2("ring_f", b, k));
        if (k > 0 && log_tail[b][k] <= log_tail[b][k-1]) $fatal(1, "ring: band %0d's tail currents do not rise", b);
        if (k > 0) slope[b][k] = (log_f[b][k] - log_f[b][k-1]) / (log_tail[b][k] - log_tail[b][k-1]);
      end
  endtask

  // ln f against ln itail, straight between the measured points and beyond the end ones
  function automatic real frequency(input int b, input real current);
    int k;
    real log_current, result;
    if (current <= 0.0) return 0.0;
    log_current = $ln(current);
    k = 1;
    while (k < POINTS - 1 && log_current > log_tail[b][k]) k++;
    result = pull * $exp(log_f[b][k-1] + slope[b][k] * (log_current - log_tail[b][k-1]));
    if (ceiling > 0.0 && result > ceiling) result = ceiling;
    return result;
  endfunction

  task automatic update();
    real next;
    next = $isunknown(band) ? 0.0 : frequency(band, itail);
    phase += 0.5 * (freq + next) * (`NOW - stamp);
    stamp = `NOW;
    freq = next;
  endtask

  // a phase step of whole cycles, as in a cycle slip
  task automatic slip(input real cycles);
    update();
    phase += cycles;
  endtask

  initial begin
    refresh();
    phase = 0.0;
    freq = 0.0;
    stamp = 0.0;
  end

  always @(drift) begin
    refresh();
    update();
  end

  always @(itail, band, pull, ceiling) update();
endmodule
