`timescale 1ns/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  real        itail,
  input  real        vcp,
  output real        current   // into the filter
);
  import model_params::*;

  localparam int POINTS = 7;

  real k [0:15];
  real mismatch;
  real point [0:POINTS-1];
  real up_share [0:POINTS-1];
  real dn_share [0:POINTS-1];
  bit ready = 0;

  task automatic refresh();
    for (int code = 0; code < 16; code++) k[code] = indexed("cp_k", code);
    mismatch = get("cp_mismatch");
    for (int n = 0; n < POINTS; n++) begin
      point[n] = indexed("cp_vcp", n);
      up_share[n] = indexed("cp_up_share", n);
      dn_share[n] = indexed("cp_dn_share", n);
    end
    ready = 1;
    evaluate();
  endtask

  // share of the source's current left at this output voltage, held at the table's ends
  function automatic real share(input bit sink, input real v);
    real low, high;
    if (v <= point[0]) return sink ? dn_share[0] : up_share[0];
    for (int n = 1; n < POINTS; n++)
      if (v <= point[n]) begin
        low = sink ? dn_share[n-1] : up_share[n-1];
        high = sink ? dn_share[n] : up_share[n];
        return low + (high - low) * (v - point[n-1]) / (point[n] - point[n-1]);
      end
    return sink ? dn_share[POINTS-1] : up_share[POINTS-1];
  endfunction

  task automatic evaluate();
    real icp_mean;
    if (!ready) return;
    if (!up && !dn) begin
      current = 0.0;
      return;
    end
    icp_mean = k[icp] * itail * (8 + icp) / 15.0;
    current = (up ? icp_mean * (1.0 + mismatch / 2) * share(0, vcp) : 0.0)
            - (dn ? icp_mean * (1.0 - mismatch / 2) * share(1, vcp) : 0.0);
  endtask

  initial begin
    current = 0.0;
    refresh();
  end

  always @(drift) refresh();
  always @(up, dn, icp, itail, vcp) evaluate();
endmodule
