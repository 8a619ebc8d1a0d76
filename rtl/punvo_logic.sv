// Punvo control logic on the reference clock.
`timescale 1ns / 1ps

module punvo_logic
  import punvo_logic_pkg::*;
(
  input  logic       ref_clk, rst_n, pd,
  input  logic       fb_clk, comp_hi, comp_lo,     // from the analog top, asynchronous
  input  logic       reg_en, reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       lock, loss_of_lock,
  output logic [4:0] band,
  output logic [31:1] leg,                         // tail DAC, thermometer code of band
  output logic [2:0] icp,
  output logic [1:0] n_sel,
  output logic       preset, pfd_en, bias_fast
);

  // CLOCKS AND RESETS

  // The register block keeps the free-running clock so that writes and reads
  // work in pd. The rest of the reference domain runs on the gated clock.
  logic core_clock, run_n;
  logic register_reset_n, core_reset_n, feedback_reset_n;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(ref_clk), .GATE(!pd), .GCLK(core_clock));

  // pd restarts the core asynchronously, so a pulse between clock edges still counts
  assign run_n = rst_n && !pd;

  punvo_reset_sync register_reset (.clock(ref_clk),    .reset_n(rst_n), .synced_reset_n(register_reset_n));
  punvo_reset_sync core_reset     (.clock(core_clock), .reset_n(run_n), .synced_reset_n(core_reset_n));
  punvo_reset_sync feedback_reset (.clock(fb_clk),     .reset_n(run_n), .synced_reset_n(feedback_reset_n));

  // SYNCHRONISERS
  logic comp_hi_synced, comp_lo_synced;

  punvo_sync comp_hi_sync (.clock(core_clock), .reset_n(core_reset_n), .data(comp_hi), .synced(comp_hi_synced));
  punvo_sync comp_lo_sync (.clock(core_clock), .reset_n(core_reset_n), .data(comp_lo), .synced(comp_lo_synced));

  // FEEDBACK DOMAIN
  logic [7:0] feedback_gray;
  logic       reference_toggle, watchdog_fired, reference_lost;

  punvo_gray_counter #(.WIDTH(8)) feedback_counter (
    .clock(fb_clk), .reset_n(feedback_reset_n), .gray(feedback_gray)
  );

  // The watchdog sees the reference through a bit that changes every 8 cycles.
  // A toggle every cycle aliases when the feedback runs near half or a quarter
  // of the reference rate, and the watchdog then fires on a running reference.
  logic [3:0] reference_count;

  always_ff @(posedge core_clock or negedge core_reset_n)
    if (!core_reset_n) reference_count <= '0;
    else               reference_count <= reference_count + 4'd1;

  assign reference_toggle = reference_count[3];

  punvo_watchdog watchdog (
    .feedback_clock(fb_clk), .reset_n(feedback_reset_n),
    .reference_toggle, .acknowledge(reference_lost), .fired(watchdog_fired)
  );

  punvo_sync watchdog_sync (
    .clock(core_clock), .reset_n(core_reset_n), .data(watchdog_fired), .synced(reference_lost)
  );

  // SEQUENCER
  sequencer_state_t state;
  logic             n_sel_changed;

  punvo_sequencer sequencer (
    .clock(core_clock), .reset_n(core_reset_n),
    .restart(n_sel_changed), .reference_lost, .state
  );

  // BAND AND PUMP TABLE
  logic       freeze, override_enable, cal_fail, toggling;
  logic [4:0] override_band;

  punvo_band band_machine (
    .clock(core_clock), .reset_n(core_reset_n), .state,
    .comp_hi(comp_hi_synced), .comp_lo(comp_lo_synced), .lock,
    .freeze, .override_enable, .override_band,
    .preset_band(punvo_tables::preset_band(n_sel)),
    .band, .cal_fail, .toggling
  );

  assign icp = punvo_tables::pump_code(band);

  // LOCK DETECTOR
  logic lock_lost, armed;

  punvo_lock lock_detector (
    .clock(core_clock), .reset_n(core_reset_n), .reference_lost(watchdog_fired),
    .feedback_gray, .state,
    .comp_hi(comp_hi_synced), .comp_lo(comp_lo_synced), .cal_fail,
    .lock, .lock_lost, .armed
  );

  // REGISTERS
  punvo_registers registers (
    .clock(ref_clk), .reset_n(register_reset_n),
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .n_sel, .freeze, .override_enable, .override_band, .n_sel_changed,
    .band, .toggling, .lock, .cal_fail,
    .comp_hi(comp_hi_synced), .comp_lo(comp_lo_synced), .state(state),
    .lock_lost(lock_lost || (reference_lost && armed)),
    .reference_lost(watchdog_fired && armed), .loss_of_lock
  );

  // TAIL DAC LEGS
  // The legs are registered, so a one-code step changes exactly one leg and no decode glitch
  // reaches the DAC. bias_fast then closes the ring filters' bypass for FAST_CYCLES, so the
  // ring shares its tail bias and vload with the replica through the step. bias_fast also stays
  // high through PRESET, where V_ctrl is held, so a restart's jump to the preset band settles
  // with the filters bypassed.
  localparam int FAST_CYCLES = 16;

  logic [31:1]                        leg_next;
  logic [$clog2(FAST_CYCLES + 1)-1:0] fast_count;

  always_comb
    for (int index = 1; index <= 31; index++) leg_next[index] = band >= 5'(index);

  always_ff @(posedge core_clock or negedge core_reset_n)
    if (!core_reset_n) begin
      leg        <= '0;
      fast_count <= '0;
    end else begin
      leg <= leg_next;
      if (leg_next != leg)        fast_count <= ($clog2(FAST_CYCLES + 1))'(FAST_CYCLES);
      else if (fast_count != '0) fast_count <= fast_count - 1'b1;
    end

  // ANALOG CONTROLS
  // The watchdog holds V_ctrl at V_mid while the reference is missing, so that it
  // does not run to V_H and the band machine does not step the wrong way on its return.
  assign preset    = state == STATE_PRESET || state == STATE_HOLD || watchdog_fired;
  assign bias_fast = pd || state == STATE_BIAS || state == STATE_PRESET || fast_count != '0;

  // pfd_en follows the state on the falling reference edge. Released with the state, it rose a few
  // hundred picoseconds after a rising edge and raced that edge through the PFD's input gate.
  logic pfd_release;

  always_ff @(negedge core_clock or negedge core_reset_n)
    if (!core_reset_n) pfd_release <= 1'b0;
    else               pfd_release <= state == STATE_RELEASE || state == STATE_TRACK;

  assign pfd_en = pfd_release && !watchdog_fired;

endmodule
