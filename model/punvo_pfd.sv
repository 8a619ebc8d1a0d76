// Phase frequency detector: two set flops, a delayed reset, and comparator gating.
`timescale 1s/1fs
module punvo_pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic pfd_en,
  input  logic comp_lo,
  input  logic comp_hi,
  output logic up,
  output logic dn
);
  import punvo_model_pkg::*;

  real  reset_delay;
  logic up_state = 0;
  logic dn_state = 0;
  logic reset = 0;

  initial reset_delay = value("pfd.reset_delay");

  // FLOPS
  always @(posedge ref_clk or posedge reset or negedge pfd_en)
    if (reset || !pfd_en) up_state <= 0;
    else up_state <= 1;

  always @(posedge fb_clk or posedge reset or negedge pfd_en)
    if (reset || !pfd_en) dn_state <= 0;
    else dn_state <= 1;

  // RESET PATH
  // The reset rises one delay after both flops are set and falls one delay after it cleared them.
  always @(posedge up_state or posedge dn_state) begin
    if (up_state && dn_state) begin
      #(reset_delay) reset = 1;
      #(reset_delay) reset = 0;
    end
  end

  // GATING
  assign up = up_state && !comp_lo;
  assign dn = dn_state && !comp_hi;

endmodule
