// Real-number model of Punvo's analog top, fitted per corner from block simulations.
`timescale 1s/1fs
module punvo_analog #(
  parameter bit CLOCK_OUT = 1       // 0 leaves clk_out low in long runs
) (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic       bias_fast,
  input  logic [4:0] band,
  input  logic [2:0] icp,
  input  logic [1:0] n_sel,
  input  logic       preset,
  input  logic       pfd_en,
  output logic       clk_out,
  output logic       fb_clk,
  output logic       comp_hi,
  output logic       comp_lo,
  output real        vctrl
);
  // The corner enters through the parameter file (+model_parameters=PATH, default
  // model_parameters.txt) that punvo.model writes, and the die temperature through
  // punvo_model_pkg::set_temperature.

  logic up, dn, terminal;
  real  pump_current, pump_conductance, pump_target;
  int   pump_change;
  real  filter_start, filter_x1, filter_x2, filter_total, filter_conductance, filter_target;
  int   filter_change;
  real  bias_start, bias_level, bias_target, bias_tau;
  int   bias_change;
  real  frequency;
  int   modulus;

  // BIAS
  punvo_bias bias (
    .pd, .bias_fast,
    .start_time(bias_start), .start_level(bias_level), .target(bias_target), .tau(bias_tau),
    .change(bias_change)
  );

  // CONTROL VOLTAGE
  punvo_pfd pfd (.ref_clk, .fb_clk, .pfd_en, .comp_lo, .comp_hi, .up, .dn);

  punvo_pump pump (
    .up, .dn, .icp, .preset, .pd, .vctrl,
    .current(pump_current), .conductance(pump_conductance), .target(pump_target), .change(pump_change)
  );

  punvo_filter filter (
    .current(pump_current), .conductance(pump_conductance), .target(pump_target),
    .pump_change, .pd, .vctrl,
    .start_time(filter_start), .x1(filter_x1), .x2(filter_x2), .total(filter_total),
    .segment_conductance(filter_conductance), .segment_target(filter_target), .change(filter_change)
  );

  punvo_window window (
    .pd, .filter_start, .filter_x1, .filter_x2, .filter_total, .filter_conductance, .filter_target,
    .comp_hi, .comp_lo
  );

  // OSCILLATOR AND DIVIDERS
  punvo_vco #(.CLOCK_OUT(CLOCK_OUT)) vco (
    .band, .modulus,
    .filter_start, .filter_x1, .filter_x2, .filter_total, .filter_conductance, .filter_target,
    .filter_change,
    .bias_start, .bias_level, .bias_target, .bias_tau, .bias_change,
    .terminal, .frequency, .clk_out
  );

  punvo_divider divider (.terminal, .n_sel, .frequency, .modulus, .fb_clk);

endmodule
