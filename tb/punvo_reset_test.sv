// Reset test: every output known after reset from every register state a write can reach.
`timescale 1ns / 1ps

module punvo_reset_test;

  localparam int OUTPUT_BITS = 54;

  logic       ref_clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
  logic       fb_clk = 1'b0, comp_hi = 1'b0, comp_lo = 1'b0;
  logic       reg_en = 1'b0, reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [7:0] reg_rdata;
  logic       lock, loss_of_lock, preset, pfd_en, bias_fast;
  logic [4:0] band;
  logic [31:1] leg;
  logic [2:0] icp;
  logic [1:0] n_sel;

  punvo_logic dut (.*);

  // CLOCKS
  always #10.0 ref_clk = !ref_clk;
  always #9.3  fb_clk  = !fb_clk;

  // CHECK
  logic [OUTPUT_BITS-1:0] outputs, observed, planted, ever_unknown = '0;
  int                     checks = 0;

  assign outputs = {reg_rdata, lock, loss_of_lock, band, leg, icp, n_sel, preset, pfd_en, bias_fast};

  // Planted unknowns (+plant=K marks the K lowest output bits as unknown) show
  // that the count can fail.
  always_comb
    for (int i = 0; i < OUTPUT_BITS; i++) observed[i] = planted[i] ? 1'bx : outputs[i];

  task automatic check_outputs();
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #1;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(observed[i])) ever_unknown[i] = 1'b1;
      checks++;
    end
  endtask

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1'b1; reg_we = 1'b1; reg_addr = address; reg_wdata = data;
    @(negedge ref_clk);
    reg_en = 1'b0; reg_we = 1'b0;
  endtask

  // One reset from a register state, with pd at a level
  task automatic reset_from(input logic [7:0] control, input logic [4:0] band_value,
                            input logic pd_level, input int seed);
    int state = seed;
    rst_n = 1'b1;
    pd = pd_level;
    write_register(2'd0, control);
    write_register(2'd1, {3'b000, band_value});
    repeat (40) begin
      @(negedge ref_clk);
      comp_lo = 1'($urandom(state) % 2);
      comp_hi = !comp_lo && 1'($urandom(state) % 2);
      state++;
    end

    // Asserted between edges
    #3 rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) @(negedge ref_clk);
    check_outputs();

    // Released
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    check_outputs();
  endtask

  int plant = 0, resets = 0;

  initial begin
    if (!$value$plusargs("plant=%d", plant)) plant = 0;
    planted = '0;
    for (int i = 0; i < OUTPUT_BITS && i < plant; i++) planted[i] = 1'b1;

    // From power-up
    for (int level = 0; level < 2; level++) begin
      pd = 1'(level);
      rst_n = 1'b0;
      repeat (4) @(negedge ref_clk);
      check_outputs();
      resets++;
    end

    // Every reachable CTRL and BAND, pd low and high
    for (int level = 0; level < 2; level++)
      for (int n = 0; n < 3; n++)
        for (int flags = 0; flags < 4; flags++)
          for (int value = 0; value < 32; value++) begin
            reset_from({3'b000, 1'(value % 2), 2'(flags), 2'(n)}, 5'(value), 1'(level),
                       resets);
            resets++;
          end

    $display("resets = %0d", resets);
    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
