// Self-checking bench of the logic, closed around the real-number analog model.
`timescale 1ns / 1ps

module punvo_logic_bench;

  import punvo_logic_pkg::*;

  localparam real REF_HALF_NS = 10.0;
  localparam real MICROSECOND = 1000.0;
  localparam real LOCK_LIMIT  = 100.0 * MICROSECOND;

  // IP PORTS
  logic       ref_clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
  logic       reg_en = 1'b0, reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       clk_out, model_lock, model_loss;

  punvo #(.CLOCK_OUT(0)) dut (
    .ref_clk, .rst_n, .pd, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata(model_rdata),
    .clk_out, .lock(model_lock), .loss_of_lock(model_loss)
  );

  // Second copy of the logic, fed with feedback edges from the bench
  logic       open_loop = 1'b0, open_fb = 1'b0;
  logic       open_lock, open_loss;
  logic [7:0] model_rdata, open_rdata;
  logic [4:0] open_band;
  logic [2:0] open_icp;
  logic [1:0] open_n_sel;
  logic       open_preset, open_pfd_en, open_bias_fast;
  logic [31:1] open_leg;

  punvo_logic open_logic (
    .ref_clk, .rst_n, .pd, .fb_clk(open_fb), .comp_hi(1'b0), .comp_lo(1'b0),
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata(open_rdata),
    .lock(open_lock), .loss_of_lock(open_loss), .band(open_band), .leg(open_leg), .icp(open_icp),
    .n_sel(open_n_sel), .preset(open_preset), .pfd_en(open_pfd_en), .bias_fast(open_bias_fast)
  );

  // The cases watch whichever logic is closed around its feedback
  logic             lock, loss_of_lock, preset, pfd_en, bias_fast, fb_clk, override_enable, fired;
  logic [4:0]       band;
  logic [31:1]      leg;
  logic [1:0]       n_sel;
  sequencer_state_t state;

  assign lock            = open_loop ? open_lock : model_lock;
  assign loss_of_lock    = open_loop ? open_loss : model_loss;
  assign reg_rdata       = open_loop ? open_rdata : model_rdata;
  assign band            = open_loop ? open_band : dut.logic_block.band;
  assign leg             = open_loop ? open_leg : dut.logic_block.leg;
  assign n_sel           = open_loop ? open_n_sel : dut.logic_block.n_sel;
  assign preset          = open_loop ? open_preset : dut.logic_block.preset;
  assign pfd_en          = open_loop ? open_pfd_en : dut.logic_block.pfd_en;
  assign bias_fast       = open_loop ? open_bias_fast : dut.logic_block.bias_fast;
  assign fb_clk          = open_loop ? open_fb : dut.logic_block.fb_clk;
  assign state           = open_loop ? open_logic.state : dut.logic_block.state;
  assign override_enable = open_loop ? open_logic.override_enable : dut.logic_block.override_enable;
  assign fired           = open_loop ? open_logic.watchdog_fired : dut.logic_block.watchdog_fired;

  // REFERENCE
  logic ref_running = 1'b1, ref_held = 1'b0;

  always begin
    #(REF_HALF_NS);
    if (ref_running) ref_clk = !ref_clk;
    else             ref_clk = ref_held;
  end

  // OPEN-LOOP FEEDBACK

  // Rising edges on a grid of open_period from a rising reference edge plus
  // open_offset, each moved by a fixed-seed uniform jitter of up to open_jitter.
  real open_period = 20.0, open_offset = 0.0, open_jitter = 0.0;
  real open_ideal, open_edge;
  int  jitter_state = 7;

  always begin
    wait (open_loop);
    @(posedge ref_clk);
    open_ideal = $realtime + open_offset;
    while (open_loop) begin
      open_edge = open_ideal
                + open_jitter * (2.0 * real'($urandom(jitter_state) % 1001) / 1000.0 - 1.0);
      jitter_state++;
      #(open_edge - $realtime) open_fb = 1'b1;
      #(open_period / 2.0) open_fb = 1'b0;
      open_ideal = open_ideal + open_period;
    end
  end

  // MONITORS
  int lock_rises = 0, lock_falls = 0, loss_rises = 0, wraps = 0, holds = 0, restarts = 0;
  int preset_wrong = 0, band_jumps = 0, fires = 0;
  logic [4:0] band_last = 5'd0;
  logic [4:0] preset_expected = 5'd0;

  always @(posedge lock)         lock_rises++;
  always @(negedge lock)         lock_falls++;
  always @(posedge loss_of_lock) loss_rises++;
  always @(posedge fired)        fires++;

  always @(band) begin
    if ((band_last == 5'd31 && band == 5'd0) || (band_last == 5'd0 && band == 5'd31)) wraps++;
    if (state == STATE_TRACK && !override_enable
        && band != band_last + 5'd1 && band != band_last - 5'd1) band_jumps++;
    band_last = band;
  end

  // The band loads on the first PRESET edge, so it is judged from the second
  logic in_preset = 1'b0;

  always @(negedge ref_clk) begin
    if (state == STATE_HOLD) holds++;
    if (state == STATE_PRESET && in_preset && band != preset_expected) preset_wrong++;
    in_preset = state == STATE_PRESET;
  end

  // A restart is an entry into BIAS; bias_fast also rises after band changes.
  logic in_bias;

  assign in_bias = state == STATE_BIAS;

  always @(posedge in_bias) restarts++;

  // The legs follow the band one reference cycle later as its thermometer code, and bias_fast stays
  // high through PRESET and for FAST_CYCLES cycles from every change of the legs.
  localparam int FAST_CYCLES = 16;

  int          leg_errors = 0, fast_errors = 0, leg_changes = 0, fast_left = 0;
  logic [4:0]  band_sampled = 5'd0;
  logic [31:1] leg_sampled = '0, leg_expected;

  always_comb
    for (int index = 1; index <= 31; index++) leg_expected[index] = band_sampled >= 5'(index);

  // pd and rst_n clear the band and the legs together, even between two samples, and a switch
  // to the other logic copy brings its own band and legs, so those samples start afresh.
  logic open_loop_sampled = 1'b0;

  always @(negedge ref_clk) begin
    if (pd || !rst_n || open_loop !== open_loop_sampled || (band == 5'd0 && leg == '0)) begin
      band_sampled = band;
      leg_sampled  = leg;
    end else if (leg !== leg_expected) begin
      leg_errors++;
    end
    open_loop_sampled = open_loop;
    if (leg !== leg_sampled) begin
      leg_changes++;
      fast_left = FAST_CYCLES;
    end
    if (fast_left > 0 || state == STATE_PRESET) begin
      if (bias_fast !== 1'b1) fast_errors++;
      if (fast_left > 0) fast_left--;
    end
    band_sampled = band;
    leg_sampled  = leg;
  end

  // CHECKS
  int    failures = 0, cases = 0, case_failures = 0;
  string case_name;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
    open_loop = 1'b0;
    open_period = 20.0;
    open_offset = 0.0;
    open_jitter = 0.0;
    ref_running = 1'b1;
    $display("case %s", name);
  endtask

  task automatic end_case();
    check(leg_errors == 0, $sformatf("%0d cycles with the legs off the band's thermometer code", leg_errors));
    check(fast_errors == 0, $sformatf("%0d cycles with bias_fast low in PRESET or within %0d cycles of a leg change",
                                      fast_errors, FAST_CYCLES));
    $display("result %s %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  task automatic clear_monitors();
    lock_rises = 0; lock_falls = 0; loss_rises = 0; wraps = 0; holds = 0;
    restarts = 0; preset_wrong = 0; band_jumps = 0; fires = 0;
    leg_errors = 0; fast_errors = 0; leg_changes = 0;
  endtask

  // REGISTER PORT
  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1'b1; reg_we = 1'b1; reg_addr = address; reg_wdata = data;
    @(negedge ref_clk);
    reg_en = 1'b0; reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1'b1; reg_we = 1'b0; reg_addr = address;
    #1 data = reg_rdata;
    @(negedge ref_clk);
    reg_en = 1'b0;
  endtask

  function automatic logic [7:0] control_word(input int n, input bit freeze, input bit override,
                                              input bit lol_clear);
    return {3'b000, lol_clear, override, freeze, 2'(n)};
  endfunction

  // SEQUENCES

  // Reset with pd high, set the registers, then release pd; returns the release time
  task automatic power_up(input int n, input bit freeze, input bit override,
                          input logic [4:0] override_band, output real released);
    rst_n = 1'b0;
    pd = 1'b1;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    released = $realtime;

    // The register block leaves reset on the second edge
    repeat (2) @(negedge ref_clk);
    write_register(2'd1, {3'b000, override_band});
    write_register(2'd0, control_word(n, freeze, override, 1'b0));
    preset_expected = override ? override_band : punvo_tables::preset_band(2'(n));
    clear_monitors();
    @(negedge ref_clk) pd = 1'b0;
  endtask

  // Wait for lock from a start time; returns the time to lock or -1
  task automatic wait_lock(input real start, input real limit, output real waited);
    while (!lock && $realtime - start < limit) #20;
    waited = lock ? $realtime - start : -1.0;
  endtask

  task automatic run_for(input real duration);
    #(duration);
  endtask

  // Reference and feedback edges over an interval must agree
  task automatic count_edges(input real duration, output int difference);
    int references = 0, feedbacks = 0;
    real stop = $realtime + duration;
    fork
      while ($realtime < stop) begin @(posedge ref_clk); references++; end
      while ($realtime < stop) begin @(posedge fb_clk);  feedbacks++;  end
    join
    difference = feedbacks - references;
  endtask

  task automatic expect_lock(input real start, input string what);
    real waited;
    wait_lock(start, LOCK_LIMIT, waited);
    check(waited >= 0.0, $sformatf("%s: no lock within 100 us", what));
    if (waited >= 0.0) $display("  %s: lock after %.2f us, band %0d", what, waited / MICROSECOND, band);
  endtask

  // CASES

  task automatic cold_start(input int n);
    real released, waited;
    int difference;
    logic [7:0] status;
    begin_case($sformatf("cold_start_n%0d", n == 0 ? 12 : n == 1 ? 14 : 16));
    power_up(n, 1'b0, 1'b0, 5'd0, released);
    wait_lock(released, LOCK_LIMIT, waited);
    check(waited >= 0.0, "no lock within 100 us of reset release");
    $display("  lock after %.2f us, band %0d", waited / MICROSECOND, band);
    count_edges(10.0 * MICROSECOND, difference);
    check(difference >= -1 && difference <= 1, $sformatf("feedback count off by %0d in 10 us", difference));
    read_register(2'd2, status);
    check(status[0] && !status[1] && !status[2], $sformatf("STATUS %02h after lock", status));
    check(status[7:5] == 3'd3, "sequencer not in TRACK");
    check(lock_falls == 0 && loss_rises == 0, "lock fell or loss_of_lock set");
    check(wraps == 0 && band_jumps == 0 && preset_wrong == 0, "band wrapped, jumped or preset wrong");
    end_case();
  endtask

  task automatic calibration_failure();
    real released;
    logic [7:0] status;
    begin_case("calibration_failure");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    run_for(120.0 * MICROSECOND);
    read_register(2'd2, status);
    check(status[2], "cal_fail not set");
    check(band == 5'd31, $sformatf("band %0d, not held at 31", band));
    check(wraps == 0 && band_jumps == 0, "band wrapped or jumped");
    check(lock_rises == 0, "lock rose");
    check(!loss_of_lock, "loss_of_lock set without a lock");

    // Every restart clears cal_fail
    @(negedge ref_clk) pd = 1'b1;
    #7 pd = 1'b0;
    repeat (4) @(negedge ref_clk);
    read_register(2'd2, status);
    check(!status[2], "cal_fail kept through a restart");
    end_case();
  endtask

  task automatic reference_stopped(input logic level);
    real released, stopped;
    logic [4:0] band_before;
    logic [7:0] status;
    begin_case(level ? "reference_held_high" : "reference_held_low");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");
    run_for(10.0 * MICROSECOND);
    band_before = band;

    // 20 us without edges
    @(negedge ref_clk);
    ref_held = level;
    ref_running = 1'b0;
    stopped = $realtime;
    run_for(3.0 * MICROSECOND);
    check(!lock, "lock still set 3 us after the reference stopped");
    check(loss_of_lock, "loss_of_lock not set 3 us after the reference stopped");
    check(!pfd_en && fires > 0, "watchdog did not fire or PFD still enabled");
    run_for(17.0 * MICROSECOND);
    check(band == band_before, "band changed while the reference was missing");
    ref_running = 1'b1;

    // Recovery
    expect_lock($realtime, "recovery");
    check(band == band_before, $sformatf("band %0d after the recovery, %0d before", band, band_before));
    check(holds > 0, "sequencer never entered HOLD");
    check(loss_of_lock, "loss_of_lock did not stay set");
    write_register(2'd0, control_word(2, 1'b0, 1'b0, 1'b1));
    read_register(2'd2, status);
    check(!status[1] && !loss_of_lock, "lol_clear did not clear loss_of_lock");
    check(wraps == 0, "band wrapped");
    end_case();
  endtask

  task automatic n_change(input bit freeze);
    real released;
    int difference;
    begin_case(freeze ? "n_12_to_16_freeze" : "n_12_to_16");
    power_up(0, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "N = 12");
    if (freeze) write_register(2'd0, control_word(0, 1'b1, 1'b0, 1'b0));
    run_for(5.0 * MICROSECOND);

    preset_expected = punvo_tables::preset_band(2'd2);
    write_register(2'd0, control_word(2, freeze, 1'b0, 1'b0));
    repeat (2) @(negedge ref_clk);
    check(!lock, "lock not cleared by the N change");
    check(n_sel == 2'd2, "n_sel not applied");
    expect_lock($realtime, "N = 16");
    count_edges(5.0 * MICROSECOND, difference);
    check(difference >= -1 && difference <= 1, $sformatf("feedback count off by %0d in 5 us", difference));
    check(band + 5'd1 >= punvo_tables::preset_band(2'd2) + 5'(band_offset),
          $sformatf("locked in band %0d", band));
    check(loss_rises == 0, "loss_of_lock set by a restart");
    check(preset_wrong == 0 && wraps == 0, "preset band wrong or band wrapped");
    end_case();
  endtask

  task automatic pd_with_freeze();
    real released;
    begin_case($sformatf("pd_freeze_band_%0d_off", band_offset));
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");
    write_register(2'd0, control_word(2, 1'b1, 1'b0, 1'b0));
    run_for(5.0 * MICROSECOND);

    @(negedge ref_clk) pd = 1'b1;
    run_for(1.0 * MICROSECOND);
    pd = 1'b0;
    expect_lock($realtime, "after pd");
    check(band + 5'd1 >= punvo_tables::preset_band(2'd2) + 5'(band_offset),
          $sformatf("locked in band %0d", band));
    check(loss_rises == 0 && wraps == 0 && band_jumps == 0, "loss_of_lock set, or band wrapped or jumped");
    end_case();
  endtask

  task automatic pd_reference_gated();
    real released;
    int rises;
    begin_case("pd_reference_stopped");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");
    run_for(5.0 * MICROSECOND);
    rises = lock_rises;

    @(negedge ref_clk) pd = 1'b1;
    #1 check(!lock, "lock not cleared at once by pd");
    repeat (3) @(posedge ref_clk);
    ref_running = 1'b0;
    run_for(20.0 * MICROSECOND);
    check(lock_rises == rises && !lock, "lock rose while asleep");
    check(loss_rises == 0 && !loss_of_lock, "loss_of_lock set by pd");

    ref_running = 1'b1;
    run_for(1.0 * MICROSECOND);
    @(negedge ref_clk) pd = 1'b0;
    expect_lock($realtime, "wake");
    check(loss_rises == 0, "loss_of_lock set on wake");
    end_case();
  endtask

  task automatic short_pd_pulses();
    real released;
    int restarted;
    begin_case("pd_pulse_5ns");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");

    // 5 ns pulses at four phases of the reference period
    for (int phase = 0; phase < 4; phase++) begin
      run_for(2.0 * MICROSECOND);
      restarted = restarts;
      @(posedge ref_clk);
      #(2.0 + 5.0 * phase) pd = 1'b1;
      #5 pd = 1'b0;
      #1 check(!lock, $sformatf("lock kept through a pulse %0d ns after the edge", 2 + 5 * phase));
      repeat (3) @(posedge ref_clk);
      check(restarts > restarted && state == STATE_BIAS,
            $sformatf("no restart after a pulse %0d ns after the edge", 2 + 5 * phase));
      expect_lock($realtime, $sformatf("after the pulse at %0d ns", 2 + 5 * phase));
    end
    check(loss_rises == 0, "loss_of_lock set by pd");
    end_case();
  endtask

  task automatic override();
    real released;
    logic [4:0] chosen;
    begin_case("override");
    chosen = punvo_tables::preset_band(2'd2) + 5'd1;
    power_up(2, 1'b0, 1'b1, chosen, released);
    expect_lock(released, "cold start");
    check(band == chosen, $sformatf("band %0d, override %0d", band, chosen));

    // N change and pd pulse with override set
    write_register(2'd0, control_word(1, 1'b0, 1'b1, 1'b0));
    run_for(5.0 * MICROSECOND);
    @(negedge ref_clk) pd = 1'b1;
    #5 pd = 1'b0;
    run_for(5.0 * MICROSECOND);
    check(band == chosen, $sformatf("band %0d after N change and pd, override %0d", band, chosen));

    // Calibration again without override
    preset_expected = punvo_tables::preset_band(2'd2);
    write_register(2'd0, control_word(2, 1'b0, 1'b0, 1'b0));
    expect_lock($realtime, "override cleared");
    check(preset_wrong == 0, "band in PRESET differs from the override or the table");
    end_case();
  endtask

  task automatic reserved_divide();
    real released;
    logic [7:0] control_read;
    int falls;
    begin_case("n_sel_3_ignored");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");
    falls = lock_falls;
    write_register(2'd0, 8'h03);
    run_for(10.0 * MICROSECOND);
    read_register(2'd0, control_read);
    check(n_sel == 2'd2 && control_read[1:0] == 2'd2, "n_sel = 3 was applied");
    check(lock && lock_falls == falls && state == STATE_TRACK, "a write of n_sel = 3 restarted the loop");
    end_case();
  endtask

  task automatic jittered_feedback(input real offset, input string name);
    real released;
    int falls;
    begin_case(name);
    open_loop = 1'b1;
    open_offset = offset;
    open_jitter = 1.5;
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "jittered feedback");
    falls = lock_falls;
    run_for(200.0 * MICROSECOND);
    check(lock && lock_falls == falls, "lock dropped");
    check(loss_rises == 0, "loss_of_lock set");
    end_case();
  endtask

  task automatic frequency_offset();
    real released;
    begin_case("feedback_1pct_slow");
    open_loop = 1'b1;
    open_period = 20.2;
    open_offset = 10.0;
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    run_for(100.0 * MICROSECOND);
    check(lock_rises == 0, "lock set with the feedback 1% off");
    end_case();
  endtask

  task automatic slip_after_lock();
    real released;
    begin_case("slip_after_lock");
    open_loop = 1'b1;
    open_offset = 10.0;
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "open loop");
    run_for(5.0 * MICROSECOND);
    open_period = 20.2;
    run_for(10.0 * MICROSECOND);
    check(!lock, "lock kept with the feedback 1% off");
    check(loss_of_lock, "loss_of_lock not set by slips");
    end_case();
  endtask

  task automatic pd_held();
    real released;
    logic [7:0] status;
    begin_case("pd_held_100us");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    expect_lock(released, "cold start");

    // The ladder is off in pd, so comp_lo reads high all the while
    @(negedge ref_clk) pd = 1'b1;
    run_for(100.0 * MICROSECOND);
    read_register(2'd2, status);
    check(status[7:5] == 3'd0 && !status[2] && !status[0], $sformatf("STATUS %02h in pd", status));
    check(band == 5'd0 && !preset && !pfd_en && bias_fast, "band machine or sequencer active in pd");
    @(negedge ref_clk) pd = 1'b0;
    expect_lock($realtime, "wake");
    check(loss_rises == 0, "loss_of_lock set by pd");
    end_case();
  endtask

  task automatic band_gap();
    real released;
    logic [7:0] band_read;
    begin_case("band_gap_toggling");
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    run_for(60.0 * MICROSECOND);
    read_register(2'd1, band_read);
    check(band_read[5], "toggling not flagged");
    check(lock_rises == 0, "lock rose between two bands");
    check(band_jumps == 0 && wraps == 0, "band jumped or wrapped");
    check(band >= preset_expected - 5'd1 && band <= preset_expected + 5'd1,
          $sformatf("band %0d left the two codes around the gap", band));

    // A restart clears the flag
    @(negedge ref_clk) pd = 1'b1;
    #7 pd = 1'b0;
    repeat (4) @(negedge ref_clk);
    read_register(2'd1, band_read);
    check(!band_read[5], "toggling kept through a restart");
    end_case();
  endtask

  task automatic slow_feedback();
    real released;
    begin_case("feedback_half_and_quarter_rate");
    open_loop = 1'b1;
    open_period = 40.0;
    power_up(2, 1'b0, 1'b0, 5'd0, released);
    run_for(30.0 * MICROSECOND);
    open_period = 80.0;
    run_for(30.0 * MICROSECOND);
    check(fires == 0 && holds == 0, $sformatf("watchdog fired %0d times with the reference running", fires));
    check(lock_rises == 0 && loss_rises == 0, "lock or loss_of_lock set");
    end_case();
  endtask

  // RUN

  // Each group runs on its own model parameter file, and band_offset says how
  // many codes above the table band that file puts the lock point.
  string group;
  int    band_offset = 0;

  initial begin
    if (!$value$plusargs("group=%s", group)) $fatal(1, "bench: +group= missing");
    void'($value$plusargs("band_offset=%d", band_offset));

    if (group == "nominal") begin
      for (int n = 0; n < 3; n++) cold_start(n);
      reference_stopped(1'b0);
      reference_stopped(1'b1);
      pd_reference_gated();
      pd_held();
      short_pd_pulses();
      override();
      reserved_divide();
      jittered_feedback(10.0, "jitter_at_capture_edge");
      jittered_feedback(0.0, "jitter_at_locked_edge");
      frequency_offset();
      slip_after_lock();
      slow_feedback();
    end else if (group == "offset") begin
      n_change(1'b0);
      n_change(1'b1);
      pd_with_freeze();
    end else if (group == "slow") begin
      calibration_failure();
    end else if (group == "gap") begin
      band_gap();
    end else begin
      $fatal(1, "bench: unknown group %s", group);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
