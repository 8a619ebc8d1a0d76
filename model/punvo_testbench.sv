// Model testbench: cold start, temperature drift and phase step, with their assertions.
`timescale 1s/1fs
module punvo_testbench;
  import punvo_model_pkg::*;

  localparam real PERIOD = 20e-9;
  localparam int  WAIT_CYCLES = 128;    // band machine's wait after a step or TRACK entry
  localparam int  LOCK_CYCLES = 256;    // four windows of 64 before lock can rise

  // CASE
  string case_name;
  int    divide, seed;
  real   jitter, target, lock_limit, hold_time, ramp_rate, low_temperature, high_temperature;

  // IP
  logic       source_clock = 0;
  bit         use_ip = 1;
  logic       ref_clk;
  logic       rst_n = 0;
  logic       pd = 1;
  logic       reg_en = 0, reg_we = 0;
  logic [1:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic [7:0] reg_rdata;
  logic       clk_out, lock, loss_of_lock;

  punvo #(.CLOCK_OUT(0)) dut (.*);

  // ANALOG ALONE FOR THE PHASE STEP
  logic       step_ref;
  logic       step_pd = 1;
  logic       step_pfd_en = 0;
  logic [4:0] step_band = 0;
  logic [2:0] step_icp = 0;
  logic [1:0] step_n_sel = 2;
  logic       step_clk_out, step_fb_clk, step_comp_hi, step_comp_lo;
  real        step_vctrl;

  punvo_analog #(.CLOCK_OUT(0)) step_analog (
    .ref_clk(step_ref), .pd(step_pd), .bias_fast(1'b0), .band(step_band), .icp(step_icp),
    .n_sel(step_n_sel), .preset(1'b0), .pfd_en(step_pfd_en),
    .clk_out(step_clk_out), .fb_clk(step_fb_clk), .comp_hi(step_comp_hi), .comp_lo(step_comp_lo),
    .vctrl(step_vctrl)
  );

  assign ref_clk = source_clock && use_ip;
  assign step_ref = source_clock && !use_ip;

  // RANDOM EDGES
  // xorshift with a fixed seed and Box-Muller, so that every run gives the same jitter
  longint unsigned state = 64'h9e3779b97f4a7c15;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // REFERENCE
  // Edges at whole periods, each moved by its own jitter. skip_left edges from skip_time on are
  // left out, to plant slips; grid_count counts the whole periods either way.
  real    skip_time = -1.0;
  int     skip_left = 0;
  longint grid_count = 0;

  task automatic reference(input real first, input real stop, input real sigma);
    longint cycle;
    real    edge_time;
    cycle = 0;
    while (1) begin
      edge_time = first + cycle * PERIOD + sigma * gaussian();
      if (edge_time > stop) break;
      if (edge_time > $realtime) #(edge_time - $realtime);
      cycle++;
      grid_count = cycle;
      if (skip_time >= 0.0 && $realtime >= skip_time && skip_left > 0) begin
        skip_left--;
        #(PERIOD / 2);
      end
      else begin
        source_clock = 1;
        #(PERIOD / 2);
        source_clock = 0;
      end
    end
  endtask

  // REGISTER PORT
  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1;
    reg_we = 1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_en = 0;
    reg_we = 0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_en = 1;
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    reg_en = 0;
  endtask

  // MONITORS
  int     failures = 0;
  longint reference_count = 0, feedback_count = 0;
  real    feedback_last = 0.0, feedback_before = 0.0;
  real    baseline = 0.0;
  bit     checking = 0, ever_locked = 0;
  int     slips = 0, lock_drops = 0, band_steps = 0, locked_band_steps = 0;
  int     cycles_since_step = 0;
  int     error_window = 0;
  real    step_error = 0.0;
  real    lock_time = -1.0, pd_fall_time = 0.0, release_time = -1.0;
  longint release_cycle = 0;
  logic [4:0] last_band = 0;
  int         band_low = 31, band_high = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= 20) $display("# assertion failed at %0.3f us: %s", $realtime / 1e-6, message);
  endfunction

  always @(posedge dut.analog.fb_clk) begin
    feedback_before = feedback_last;
    feedback_last = $realtime;
    feedback_count++;
  end

  // Phase of the feedback against the whole reference periods, in cycles, read at each reference edge.
  function automatic real phase_error();
    real fraction;
    fraction = 0.0;
    if (feedback_last > feedback_before && feedback_before > 0.0)
      fraction = ($realtime - feedback_last) / (feedback_last - feedback_before);
    if (fraction > 1.0) fraction = 1.0;
    return real'(feedback_count) + fraction - real'(grid_count);
  endfunction

  function automatic void frequency_error();
    real error;
    error = dut.analog.frequency / target - 1.0;
    if (error < 0.0) error = -error;
    if (error > step_error) step_error = error;
  endfunction

  always @(posedge ref_clk) begin
    real phase;
    reference_count++;
    cycles_since_step++;

    // A slip is counted when the phase error moves three quarters of a cycle from the whole cycle it
    // held since lock, and that whole cycle then moves by one; the quarter left over keeps an error
    // near half a cycle from counting twice. A settled loop stays within a few hundredths.
    phase = phase_error();
    if (checking) begin
      if (phase - baseline >= 0.75 || baseline - phase >= 0.75) begin
        slips++;
        fail($sformatf("cycle slip, phase error %0.3f cycles from lock", phase - baseline));
        baseline += (phase > baseline) ? 1.0 : -1.0;
      end
    end

    // flags
    if (lock && !dut.pfd_en) fail("lock high with the PFD off");
    if (lock && pd) fail("lock high in pd");
    if (loss_of_lock) fail("loss_of_lock set");
    if (error_window > 0) begin
      frequency_error();
      error_window--;
    end
  end

  always @(posedge dut.pfd_en) begin
    release_time = $realtime;
    release_cycle = reference_count;
    cycles_since_step = 0;
  end

  always @(posedge lock) begin
    if (release_time < 0.0 || reference_count - release_cycle < LOCK_CYCLES)
      fail($sformatf("lock rose %0d cycles after release", reference_count - release_cycle));
    if (!ever_locked) begin
      lock_time = $realtime;
      baseline = phase_error();
      checking = 1;
    end
    ever_locked = 1;
  end

  always @(negedge lock) if (ever_locked && !pd) begin
    lock_drops++;
    fail("lock fell");
  end

  always @(dut.band) begin
    if (!pd && dut.band < band_low) band_low = dut.band;
    if (!pd && dut.band > band_high) band_high = dut.band;
    if (dut.pfd_en && !dut.preset) begin
      band_steps++;
      if (dut.band != last_band + 5'd1 && dut.band != last_band - 5'd1)
        fail($sformatf("band moved from %0d to %0d", last_band, dut.band));
      if (cycles_since_step < WAIT_CYCLES)
        fail($sformatf("band step %0d cycles after the last", cycles_since_step));
      if (lock) begin
        locked_band_steps++;
        error_window = WAIT_CYCLES;
        #1e-12 frequency_error();
      end
    end
    cycles_since_step = 0;
    last_band = dut.band;
  end

  // TRACE
  initial begin
    real every;
    every = value_or("bench.trace", 0.0);
    if (every > 0.0) forever begin
      #(every);
      $display("# %0.3f us state %0d band %0d icp %0d preset %b pfd_en %b bias_fast %b vctrl %0.4f f %0.2f MHz lo %b hi %b lock %b",
               $realtime / 1e-6, dut.logic_block.state, dut.band, dut.icp, dut.preset, dut.pfd_en,
               dut.bias_fast, dut.vctrl, dut.analog.frequency / 1e6, dut.comp_lo, dut.comp_hi, lock);
    end
  end

  // CASES
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bench: +case= missing");
    divide = int'(value("bench.divide"));
    jitter = value("bench.jitter");
    target = divide * 50e6;

    if (case_name == "step") run_step();
    else if (case_name == "cold") run_cold(0);
    else if (case_name == "drift") run_cold(1);
    else $fatal(1, "bench: unknown case %s", case_name);

    $display("failures = %0d", failures);
    $finish;
  end

  task automatic run_cold(input bit drift);
    real celsius, step;
    logic [7:0] readback;
    int start_band;
    lock_limit = value("bench.lock_limit");
    hold_time = value("bench.hold");
    low_temperature = value("bench.low_temperature");
    high_temperature = value("bench.high_temperature");
    ramp_rate = value("bench.ramp_rate");
    set_temperature(drift ? value("bench.start_temperature") : value("bench.temperature"));

    // reset released in pd, N written, then pd falls at pd_fall_time
    pd_fall_time = 1e-6;
    fork
      reference(PERIOD, 1.0, jitter);
    join_none
    #100e-9 rst_n = 1;
    repeat (8) @(posedge ref_clk);
    write_register(2'd0, {6'd0, divide == 12 ? 2'd0 : divide == 14 ? 2'd1 : 2'd2});
    read_register(2'd0, readback);
    if (readback[1:0] != (divide == 12 ? 2'd0 : divide == 14 ? 2'd1 : 2'd2))
      $fatal(1, "bench: CTRL reads %0h after the write of N = %0d", readback, divide);

    // a start band, when given, is set by override and released once the loop has locked
    start_band = int'(value_or("bench.start_band", -1.0));
    if (start_band >= 0) begin
      write_register(2'd1, 8'(start_band));
      write_register(2'd0, {4'd0, 1'b1, 1'b0, readback[1:0]});
    end
    #(pd_fall_time - $realtime) pd = 0;

    // cold start
    // the inner fork keeps the reference running when the wait ends
    fork
      begin
        fork
          wait (lock);
          #(lock_limit);
        join_any
        disable fork;
      end
    join
    #1e-12;
    if (lock_time >= 0.0) $display("cold_start_us = %0.4f", (lock_time - pd_fall_time) / 1e-6);
    else $display("# no lock within %0.1f us", lock_limit * 1e6);
    $display("locked = %0d", lock_time >= 0.0);
    if (lock_time < 0.0) return;

    if (start_band >= 0) write_register(2'd0, {6'd0, readback[1:0]});

    // hold, then the ramp from the start temperature up, down and back
    if (value_or("bench.skip_after", 0.0) > 0.0) begin
      skip_left = int'(value_or("bench.skip_edges", 1.0));
      skip_time = $realtime + value_or("bench.skip_after", 0.0);
    end
    #(hold_time);
    if (drift) begin
      step = 1e-6;
      celsius = temperature;
      foreach_leg(celsius, high_temperature, step);
      foreach_leg(celsius, low_temperature, step);
      foreach_leg(celsius, value("bench.start_temperature"), step);
      #(hold_time);
    end
    $display("slips = %0d", slips);
    $display("lock_drops = %0d", lock_drops);
    $display("band_steps = %0d", band_steps);
    $display("locked_band_steps = %0d", locked_band_steps);
    $display("step_error_pct = %0.4f", 100.0 * step_error);
    $display("final_band = %0d", dut.band);
    $display("band_low = %0d", band_low);
    $display("band_high = %0d", band_high);
    $display("final_vctrl = %0.5f", dut.vctrl);
    $display("time_us = %0.3f", $realtime / 1e-6);
  endtask

  task automatic foreach_leg(inout real celsius, input real finish, input real step);
    real rate;
    rate = (finish > celsius) ? ramp_rate * step : -ramp_rate * step;
    while ((rate > 0.0 && celsius < finish) || (rate < 0.0 && celsius > finish)) begin
      #(step);
      celsius += rate;
      if ((rate > 0.0 && celsius > finish) || (rate < 0.0 && celsius < finish)) celsius = finish;
      set_temperature(celsius);
    end
  endtask

  // PHASE STEP
  // The analog model alone, started in lock. Its feedback edges fall step_cycles after whole
  // reference periods; the comparators settle before the reference and the PFD start at STEP_START.
  localparam real STEP_START = 10 * PERIOD;

  task automatic run_step();
    int  handle;
    real stop;
    set_temperature(value("bench.temperature"));
    step_band = 5'(int'(value("bench.band")));
    step_icp = 3'(int'(value("bench.icp")));
    step_n_sel = divide == 12 ? 2'd0 : divide == 14 ? 2'd1 : 2'd2;
    stop = value("bench.stop");
    handle = $fopen("step_edges.txt", "w");
    if (handle == 0) $fatal(1, "bench: cannot write step_edges.txt");
    use_ip = 0;
    step_pd = 0;
    #(STEP_START - PERIOD / 2) step_pfd_en = 1;
    fork
      reference(STEP_START, STEP_START + stop, 0.0);
      forever @(posedge step_ref) $fdisplay(handle, "reference %0.15e", $realtime);
      forever @(posedge step_fb_clk) $fdisplay(handle, "feedback %0.15e", $realtime);
    join_any
    #(PERIOD);
    $fclose(handle);
    $display("step_done = 1");
  endtask

endmodule
