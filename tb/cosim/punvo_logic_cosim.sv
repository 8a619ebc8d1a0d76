// Bench wrapper that puts punvo_logic behind the single input and output vectors of ngspice's d_cosim.
`timescale 1ns / 1ps

module punvo_logic_cosim #(
  parameter int OVERRIDE_BAND = -1     // written to BAND with override_en during the burst; -1 for none
) (
  input  logic [6:0]  inputs,          // ref_clk, rst_n, pd, fb_clk, comp_hi, comp_lo, burst
  output logic [14:0] outputs          // band[4:0], icp[2:0], n_sel[1:0], preset, pfd_en, bias_fast, lock, loss_of_lock
);

  // PORTS
  // d_cosim lists the first node of a vector as its top bit.
  logic ref_clk, rst_n, pd, fb_clk, comp_hi, comp_lo, burst;
  assign {ref_clk, rst_n, pd, fb_clk, comp_hi, comp_lo, burst} = inputs;

  logic [7:0] reg_rdata, reg_wdata;
  logic [1:0] reg_addr, n_sel;
  logic [4:0] band;
  logic [31:1] leg;                    // unused: the fitted oscillator reads band
  logic [2:0] icp;
  logic       reg_en, reg_we, lock, loss_of_lock, preset, pfd_en, bias_fast;

  assign outputs = {band, icp, n_sel, preset, pfd_en, bias_fast, lock, loss_of_lock};

  // EARLY START
  // The bench pulses burst before the first reference edge, so the sequencer passes
  // BIAS and most of PRESET within a few nanoseconds. The register writes ride on
  // burst edges 4 and 5, after the reset synchroniser has let go.
  logic [2:0] burst_edges;

  always_ff @(posedge burst or negedge rst_n)
    if (!rst_n)                  burst_edges <= '0;
    else if (burst_edges != 3'd7) burst_edges <= burst_edges + 3'd1;

  always_comb begin
    reg_en    = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 2'd0;
    reg_wdata = 8'd0;
    if (OVERRIDE_BAND >= 0 && burst_edges == 3'd3) begin
      {reg_en, reg_we, reg_addr} = {1'b1, 1'b1, 2'd1};
      reg_wdata = 8'(OVERRIDE_BAND);
    end
    if (OVERRIDE_BAND >= 0 && burst_edges == 3'd4) begin
      {reg_en, reg_we, reg_addr} = {1'b1, 1'b1, 2'd0};
      reg_wdata = 8'b0000_1010;        // override_en, n_sel = 2
    end
  end

  // LOGIC
  punvo_logic logic_core (
    .ref_clk(ref_clk | burst), .rst_n, .pd, .fb_clk, .comp_hi, .comp_lo,
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .lock, .loss_of_lock, .band, .leg, .icp, .n_sel, .preset, .pfd_en, .bias_fast
  );

endmodule
