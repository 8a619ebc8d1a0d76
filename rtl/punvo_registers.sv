// Register block on the free-running reference clock.
`timescale 1ns / 1ps

module punvo_registers (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  // Bits 7:5 of a write are reserved and ignored
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,

  // CTRL and BAND fields
  output logic [1:0] n_sel,
  output logic       freeze,
  output logic       override_enable,
  output logic [4:0] override_band,
  output logic       n_sel_changed,

  // Status from the core
  input  logic [4:0] band,
  input  logic       toggling,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       comp_hi,
  input  logic       comp_lo,
  input  logic [2:0] state,
  input  logic       lock_lost,            // slip, cal_fail or watchdog after lock
  input  logic       reference_lost,       // watchdog after lock, asynchronous
  output logic       loss_of_lock
);

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;

  logic write_ctrl, write_band, lol_clear, n_sel_valid;

  assign write_ctrl  = reg_en && reg_we && reg_addr == ADDR_CTRL;
  assign write_band  = reg_en && reg_we && reg_addr == ADDR_BAND;
  assign lol_clear   = write_ctrl && reg_wdata[4];
  assign n_sel_valid = reg_wdata[1:0] != 2'd3;

  // WRITES
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      n_sel           <= 2'd2;
      freeze          <= 1'b0;
      override_enable <= 1'b0;
      override_band   <= '0;
      n_sel_changed   <= 1'b0;
    end else begin
      n_sel_changed <= write_ctrl && n_sel_valid && reg_wdata[1:0] != n_sel;
      if (write_ctrl) begin
        if (n_sel_valid) n_sel <= reg_wdata[1:0];
        freeze          <= reg_wdata[2];
        override_enable <= reg_wdata[3];
      end
      if (write_band) override_band <= reg_wdata[4:0];
    end

  // LOSS OF LOCK

  // The watchdog's flag passes straight to the output because the reference
  // clock is gone while it is set. It stays set until this domain has seen it.
  logic loss_held;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)       loss_held <= 1'b0;
    else if (lock_lost) loss_held <= 1'b1;
    else if (lol_clear) loss_held <= 1'b0;

  assign loss_of_lock = loss_held || reference_lost;

  // READS
  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {4'b0000, override_enable, freeze, n_sel};
      ADDR_BAND:   reg_rdata = {2'b00, toggling, band};
      ADDR_STATUS: reg_rdata = {state, comp_lo, comp_hi, cal_fail, loss_of_lock, lock};
      default:     reg_rdata = '0;
    endcase

endmodule
