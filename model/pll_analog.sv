`timescale 1ns/1fs

module pll_analog (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       pfd_en,
  input  logic       preset,
  input  logic       boost,
  input  logic [3:0] plev,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic [3:0] r,
  input  logic       div_rst,
  output logic       clk_out,
  output logic       mon,
  output logic       late
);
  real scale, itail, current, vcp, vctrl;
  real phase, freq, stamp;
  logic up, dn, fb;

  bias   u_bias   (.en, .scale);
  pfd    u_pfd    (.ref_clk, .fb, .en(pfd_en), .up, .dn, .late);
  cp     u_cp     (.up, .dn, .icp, .itail, .vcp, .current);
  lpf    u_lpf    (.current, .scale, .preset, .boost, .plev, .vcp, .vctrl);
  v2i    u_v2i    (.vctrl, .scale, .preset, .itail);
  ring   u_ring   (.band, .itail, .phase, .freq, .stamp);
  outbuf u_outbuf (.phase, .freq, .stamp, .clk_out, .mon);
  mmd    u_mmd    (.phase, .freq, .stamp, .r, .div_rst, .fb);
endmodule
