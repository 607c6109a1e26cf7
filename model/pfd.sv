`timescale 1ns/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic late
);
  import model_params::*;

  real reset_delay;   // up and dn overlap before the reset clears both
  real late_lag;      // least up time at the fb edge that sets the lag flag
  real late_lead;     // least dn time at the ref edge that sets the lead flag
  real t_up, t_dn;
  logic lag_flag, lead_flag, clearing;

  task automatic refresh();
    reset_delay = get("pfd_reset_delay");
    late_lag = get("pfd_late_lag");
    late_lead = get("pfd_late_lead");
  endtask

  initial begin
    refresh();
    {up, dn, lag_flag, lead_flag, clearing} = '0;
  end

  always @(drift) refresh();

  assign late = lag_flag | lead_flag;

  // EDGES
  // Each flag flop samples how long the other pulse has been high, as the ramp inside the detector does.
  always @(posedge ref_clk) if (en === 1'b1) begin
    lead_flag = dn && (`NOW - t_dn >= late_lead);
    if (!up && !clearing) begin
      up = 1'b1;
      t_up = `NOW;
    end
  end

  always @(posedge fb) if (en === 1'b1) begin
    lag_flag = up && (`NOW - t_up >= late_lag);
    if (!dn && !clearing) begin
      dn = 1'b1;
      t_dn = `NOW;
    end
  end

  // DELAYED RESET
  always @(posedge up or posedge dn) if (up && dn && !clearing) begin
    clearing = 1'b1;
    #(reset_delay * 1e9);
    {up, dn, clearing} = '0;
  end

  // en low holds every flop of the detector in reset
  always @(en) if (en !== 1'b1) {up, dn, lag_flag, lead_flag} = '0;
endmodule
