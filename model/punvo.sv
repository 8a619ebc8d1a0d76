// Punvo with its IP ports: the logic around the real-number analog model.
`timescale 1s/1fs
module punvo #(
  parameter bit CLOCK_OUT = 1
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       clk_out,
  output logic       lock,
  output logic       loss_of_lock
);

  logic       fb_clk, comp_hi, comp_lo;
  logic [4:0] band;
  logic [31:1] leg;
  logic [2:0] icp;
  logic [1:0] n_sel;
  logic       preset, pfd_en, bias_fast;
  real        vctrl;

  punvo_logic logic_block (
    .ref_clk, .rst_n, .pd, .fb_clk, .comp_hi, .comp_lo,
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .lock, .loss_of_lock, .band, .leg, .icp, .n_sel, .preset, .pfd_en, .bias_fast
  );

  punvo_analog #(.CLOCK_OUT(CLOCK_OUT)) analog (
    .ref_clk, .pd, .bias_fast, .band, .icp, .n_sel, .preset, .pfd_en,
    .clk_out, .fb_clk, .comp_hi, .comp_lo, .vctrl
  );

endmodule
