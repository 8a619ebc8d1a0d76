// Window comparators on V_ctrl with hysteresis and delay.
`timescale 1s/1fs
module punvo_window (
  input  logic pd,
  input  real  filter_start, filter_x1, filter_x2, filter_total, filter_conductance, filter_target,
  output logic comp_hi,
  output logic comp_lo
);
  import punvo_model_pkg::*;

  real vdd, resistor, c1, c2, sample, delay;
  real high_rise, high_fall, low_fall, low_rise;
  logic above = 0;
  logic below = 0;

  // V_ctrl is sampled every sample seconds along the filter's trajectory; sample is far below the
  // comparator delay, so the sampling adds little to it.
  initial begin
    vdd = value("vdd");
    resistor = value("filter.resistor");
    c1 = value("filter.c1");
    c2 = value("filter.c2");
    sample = value("window.sample");
    delay = value("window.delay");
    high_rise = value("window.v_high_rise");
    high_fall = value("window.v_high_fall");
    low_fall = value("window.v_low_fall");
    low_rise = value("window.v_low_rise");
    comp_hi = 0;
    comp_lo = 1;
  end

  function automatic real vctrl_now();
    real next1, next2;
    filter_step(resistor, c1, c2, filter_x1, filter_x2, filter_total, filter_conductance, filter_target,
                $realtime - filter_start, next1, next2);
    return vdd - next2;
  endfunction

  // DECISIONS AND OUTPUTS
  // An output follows its decision once the decision has held for the delay. While pd is high
  // the ladder is off and comp_lo reads high.
  initial forever begin
    real voltage, high_since, low_since;
    if (pd) begin
      comp_hi = 0;
      comp_lo = 1;
      @(negedge pd);
      high_since = $realtime;
      low_since = $realtime;
    end
    #(sample);
    if (!pd) begin
      voltage = vctrl_now();
      if (!above && voltage > high_rise) begin above = 1; high_since = $realtime; end
      else if (above && voltage < high_fall) begin above = 0; high_since = $realtime; end
      if (!below && voltage < low_fall) begin below = 1; low_since = $realtime; end
      else if (below && voltage > low_rise) begin below = 0; low_since = $realtime; end
      if (comp_hi != above && $realtime - high_since >= delay) comp_hi = above;
      if (comp_lo != below && $realtime - low_since >= delay) comp_lo = below;
    end
  end

endmodule
