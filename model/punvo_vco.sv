// Ring oscillator in the phase domain, whose divided edges are solved from the integrated phase.
`timescale 1s/1fs
module punvo_vco #(
  parameter bit CLOCK_OUT = 1
) (
  input  logic [4:0] band,
  input  int         modulus,        // ring cycles to the next divided edge
  // filter segment
  input  real        filter_start, filter_x1, filter_x2, filter_total, filter_conductance, filter_target,
  input  int         filter_change,
  // bias segment
  input  real        bias_start, bias_level, bias_target, bias_tau,
  input  int         bias_change,
  output logic       terminal,       // toggles when the phase reaches modulus
  output real        frequency,      // ring frequency at the last update, Hz
  output logic       clk_out
);
  import punvo_model_pkg::*;

  localparam real LONGEST_PIECE = 10e-9;  // quadrature piece, under half the filter's 24 ns

  real vdd, resistor, c1, c2, v_high, v_mid, v_low, clamp;
  int  temperatures;
  real celsius[8];
  real table_high[32][8];
  real table_mid[32][8];
  real table_low[32][8];
  int  step_temperatures;
  real step_celsius[8];
  real step_settle[2][8];       // [down, up]
  real step_dip[2][8];
  real step_dip_time[2][8];

  // The phase is integrated in ring cycles from the frequency along the filter's and the bias's
  // exact trajectories; an edge is scheduled where the phase will reach modulus, and rescheduled
  // whenever an input changes. Only the divided edge is an event, so long ramps run quickly.
  real phase, last_time;
  real copy_start, copy_x1, copy_x2, copy_total, copy_conductance, copy_target;
  real copy_bias_start, copy_bias_level, copy_bias_target, copy_bias_tau;
  real f_high, f_mid, f_low;

  // BAND STEP
  // The band-step bench shows the ring leaving the old band's law gradually and dipping below the
  // new one, with V_ctrl held. The old law fades with settle, and a dip of dip (a share of the new
  // law) peaks dip_time after the step.
  //   f(t) = f_new(V) + (f_old(V) - f_new(V)) exp(-t/settle) - dip f_new(V) (t/dip_time) exp(1 - t/dip_time)
  localparam real STEP_SPAN = 40.0;   // time constants after which a step has faded
  localparam string STEP_NAMES[2] = '{"down", "up"};
  bit  stepped = 0;
  int  old_band = 0, last_band = 0;
  real step_time = 0.0;
  real old_high, old_mid, old_low;
  real settle, dip, dip_time;

  initial begin
    vdd = value("vdd");
    resistor = value("filter.resistor");
    c1 = value("filter.c1");
    c2 = value("filter.c2");
    v_high = value("window.v_high_rise");
    v_mid = value("window.v_mid");
    v_low = value("window.v_low_fall");
    clamp = value("vco.clamp");
    temperatures = int'(value("vco.temperatures"));
    if (temperatures < 1 || temperatures > 8) $fatal(1, "model: %0d VCO temperatures", temperatures);
    for (int k = 0; k < temperatures; k++) begin
      celsius[k] = value($sformatf("vco.temperature.%0d", k));
      if (k > 0 && celsius[k] <= celsius[k - 1]) $fatal(1, "model: VCO temperatures out of order");
      for (int code = 0; code < 32; code++) begin
        table_high[code][k] = value($sformatf("vco.%0d.%0d.high", code, k));
        table_mid[code][k] = value($sformatf("vco.%0d.%0d.mid", code, k));
        table_low[code][k] = value($sformatf("vco.%0d.%0d.low", code, k));
      end
    end
    step_temperatures = int'(value("vco.step.temperatures"));
    if (step_temperatures < 0 || step_temperatures > 8)
      $fatal(1, "model: %0d band-step temperatures", step_temperatures);
    for (int k = 0; k < step_temperatures; k++) begin
      step_celsius[k] = value($sformatf("vco.step.temperature.%0d", k));
      if (k > 0 && step_celsius[k] <= step_celsius[k - 1]) $fatal(1, "model: band-step temperatures out of order");
      foreach (STEP_NAMES[direction]) begin
        step_settle[direction][k] = value($sformatf("vco.step.%s.settle.%0d", STEP_NAMES[direction], k));
        step_dip[direction][k] = value($sformatf("vco.step.%s.dip.%0d", STEP_NAMES[direction], k));
        step_dip_time[direction][k] = value($sformatf("vco.step.%s.dip_time.%0d", STEP_NAMES[direction], k));
        if (step_settle[direction][k] <= 0.0 || step_dip_time[direction][k] <= 0.0)
          $fatal(1, "model: band-step time constant not positive");
      end
    end
    phase = value_or("vco.initial_phase", 0.0);
    last_time = 0.0;
    terminal = 0;
    clk_out = 0;
    last_band = band;
    old_band = band;
    take_inputs();
  end

  // BAND TABLE AT THIS TEMPERATURE
  function automatic real across(real column[8]);
    return across_temperature(column, celsius, temperatures, temperature);
  endfunction

  function automatic real across_steps(real column[8]);
    return across_temperature(column, step_celsius, step_temperatures, temperature);
  endfunction

  // A band change starts a step from the law the ring had just before it. The first band, and a
  // band loaded while the ring is off in pd, start none.
  function automatic void take_band();
    int direction;
    if (band == last_band) return;
    if ($realtime == 0.0 || copy_bias_target <= 0.0) begin
      last_band = band;
      old_band = band;
      stepped = 0;
      return;
    end
    if (step_temperatures == 0) $fatal(1, "model: band step from %0d to %0d without a fitted transient", last_band, band);
    direction = band > last_band ? 1 : 0;
    old_band = last_band;
    last_band = band;
    stepped = 1;
    step_time = $realtime;
    settle = across_steps(step_settle[direction]);
    dip = across_steps(step_dip[direction]);
    dip_time = across_steps(step_dip_time[direction]);
  endfunction

  // FREQUENCY ALONG THE SEGMENT
  function automatic real frequency_at(real when);
    real next1, next2, voltage, level;
    filter_step(resistor, c1, c2, copy_x1, copy_x2, copy_total, copy_conductance, copy_target,
                when - copy_start, next1, next2);
    voltage = vdd - next2;
    if (voltage > v_high + clamp) voltage = v_high + clamp;
    if (voltage < v_low - clamp) voltage = v_low - clamp;
    level = bias_at(copy_bias_level, copy_bias_target, copy_bias_tau, when - copy_bias_start);
    if (level < 0.0) level = 0.0;
    return level * band_law(voltage, when - step_time);
  endfunction

  function automatic real band_law(real voltage, real since);
    real law, old_law;
    law = lagrange(voltage, v_high, f_high, v_mid, f_mid, v_low, f_low);
    if (!stepped || since < 0.0 || since > STEP_SPAN * (settle > dip_time ? settle : dip_time)) return law;
    old_law = lagrange(voltage, v_high, old_high, v_mid, old_mid, v_low, old_low);
    return law + (old_law - law) * $exp(-since / settle) - dip * law * (since / dip_time) * $exp(1.0 - since / dip_time);
  endfunction

  function automatic real cycles(real from, real to);
    real sum, width, middle, half;
    int  pieces;
    if (to <= from) return 0.0;
    pieces = int'($ceil((to - from) / LONGEST_PIECE));
    if (pieces < 1) pieces = 1;
    width = (to - from) / pieces;
    sum = 0.0;
    for (int piece = 0; piece < pieces; piece++) begin
      middle = from + (piece + 0.5) * width;
      half = 0.5 * width;
      // three-point Gauss-Legendre
      sum += half * (0.5555555555555556 * frequency_at(middle - 0.7745966692414834 * half)
                   + 0.8888888888888888 * frequency_at(middle)
                   + 0.5555555555555556 * frequency_at(middle + 0.7745966692414834 * half));
    end
    return sum;
  endfunction

  // STATE UPDATE
  function automatic void take_inputs();
    copy_start = filter_start;
    copy_x1 = filter_x1;
    copy_x2 = filter_x2;
    copy_total = filter_total;
    copy_conductance = filter_conductance;
    copy_target = filter_target;
    copy_bias_start = bias_start;
    copy_bias_level = bias_level;
    copy_bias_target = bias_target;
    copy_bias_tau = bias_tau;
    take_band();
    f_high = across(table_high[band]);
    f_mid = across(table_mid[band]);
    f_low = across(table_low[band]);
    old_high = across(table_high[old_band]);
    old_mid = across(table_mid[old_band]);
    old_low = across(table_low[old_band]);
    frequency = frequency_at($realtime);
  endfunction

  function automatic void advance();
    real now;
    now = $realtime;
    phase += cycles(last_time, now);
    last_time = now;
    take_inputs();
  endfunction

  // Newton's method on the phase still to go, with the frequency as its slope.
  function automatic real time_to_edge();
    real remaining, span, error, slope, now;
    now = $realtime;
    remaining = modulus - phase;
    if (remaining <= 0.0) return 0.0;
    span = remaining / frequency;
    for (int iteration = 0; iteration < 30; iteration++) begin
      error = cycles(now, now + span) - remaining;
      slope = frequency_at(now + span);
      if (slope < 1e3) return span;
      span -= error / slope;
      if (span <= 0.0) span = 0.5 * remaining / frequency;
      if (error < 1e-6 && error > -1e-6) break;
    end
    return span;
  endfunction

  // EDGE SCHEDULER
  initial begin
    real wait_time;
    #0;
    forever begin
      advance();
      if (phase >= modulus - 1e-6) begin
        phase -= modulus;
        terminal = !terminal;
      end
      // A stopped ring waits for its inputs alone. Verilator keeps a disabled timer among the
      // process's children until it expires, and every later disable fork walks them all.
      if (frequency < 1e3) @(filter_change or bias_change or band or modulus or temperature_change);
      else begin
        wait_time = time_to_edge();
        if (wait_time < 1e-15) wait_time = 1e-15;
        fork
          #(wait_time);
          @(filter_change or bias_change or band or modulus or temperature_change);
        join_any
        disable fork;
      end
    end
  end

  // OUTPUT CLOCK
  // clk_out carries the model's frequency but not its phase, to avoid an event every half cycle
  // of the ring in long runs where nothing uses it.
  if (CLOCK_OUT) begin : output_clock
    initial forever begin
      if (frequency < 1e3) @(filter_change or bias_change or band);
      else #(0.5 / frequency) clk_out = !clk_out;
    end
  end

endmodule
