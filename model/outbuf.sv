`timescale 1ns/1fs

module outbuf (
  input  real  phase,
  input  real  freq,
  input  real  stamp,
  output logic clk_out,
  output logic mon       // clk / 8
);
  import model_params::*;

  localparam real POLL = 1e-9;   // longest wait before the next edge is predicted again

  real clk_delay, mon_delay;
  logic mon_level, clk_level;

  task automatic refresh();
    clk_delay = get("outbuf_delay");
    mon_delay = get("mon_delay");
  endtask

  // time until the oscillator reaches a phase, or -1 while it is stopped
  function automatic real time_to(input real target);
    if (freq <= 0.0) return -1.0;
    return (target - phase - freq * (`NOW - stamp)) / freq;
  endfunction

  task automatic wait_phase(input real target);
    real left;
    forever begin
      left = time_to(target);
      if (left >= 0.0 && left < 1e-15) break;
      if (left < 0.0 && freq > 0.0) break;
      if (left < 0.0) @(stamp);
      else #((left < POLL ? left : POLL) * 1e9);
    end
  endtask

  initial begin
    refresh();
    {mon, mon_level, clk_out, clk_level} = '0;
  end

  always @(drift) refresh();

  // MONITOR TAP: one edge every four cycles
  initial begin
    real target;
    target = 4.0;
    forever begin
      wait_phase(target);
      target += 4.0;
      mon_level = !mon_level;
      mon <= #(mon_delay * 1e9) mon_level;
    end
  end

  // CLOCK OUTPUT
  // Its edges add about 8 % to a run's time at 750 MHz.
  initial begin
    real target;
    target = 0.5;
    forever begin
      wait_phase(target);
      target += 0.5;
      clk_level = !clk_level;
      clk_out <= #(clk_delay * 1e9) clk_level;
    end
  end
endmodule
