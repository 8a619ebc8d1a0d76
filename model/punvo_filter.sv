// Loop filter returned to VDD, with the wells' diode current on V_ctrl.
`timescale 1s/1fs
module punvo_filter (
  input  real current,          // pump, drawn out of vctrl
  input  real conductance,      // preset amplifier
  input  real target,           // preset target, down from VDD
  input  int  pump_change,
  input  logic pd,
  output real vctrl,            // at the segment start
  output real start_time,       // segment start, seconds
  output real x1,               // across C1 at the segment start
  output real x2,               // across C2 (forward bias of the wells) at the segment start
  output real total,            // pump less well current over the segment
  output real segment_conductance,
  output real segment_target,
  output int  change
);
  import punvo_model_pkg::*;

  localparam real BOLTZMANN_EV = 8.617e-5;
  localparam real GAP_EV = 1.12;
  localparam real XTI = 3.0;

  real vdd, resistor, c1, c2, refresh;
  real well_saturation, well_emission, well_temperature;

  // Each segment holds the pump current, the preset and the well current fixed. The wells are
  // refreshed at least every refresh seconds because their current follows V_ctrl.
  initial begin
    vdd = value("vdd");
    resistor = value("filter.resistor");
    c1 = value("filter.c1");
    c2 = value("filter.c2");
    refresh = value("filter.refresh");
    well_saturation = value("well.saturation");
    well_emission = value("well.emission");
    well_temperature = value("well.temperature");
    x1 = vdd - value_or("filter.initial_zero", vdd);
    x2 = vdd - value_or("filter.initial_vctrl", vdd);
    start_time = 0.0;
    change = 0;
    begin_segment();
  end

  function automatic real well_current(real forward_bias);
    real kelvin, nominal, thermal, saturation, exponent;
    kelvin = temperature + 273.15;
    nominal = well_temperature + 273.15;
    thermal = BOLTZMANN_EV * kelvin;
    saturation = well_saturation * $pow(kelvin / nominal, XTI / well_emission)
               * $exp(GAP_EV / (well_emission * thermal) * (kelvin / nominal - 1.0));
    exponent = forward_bias / (well_emission * thermal);
    if (exponent > 40.0) exponent = 40.0;
    return saturation * ($exp(exponent) - 1.0);
  endfunction

  function automatic void begin_segment();
    real now, next1, next2;
    now = $realtime;
    if (now > start_time) begin
      filter_step(resistor, c1, c2, x1, x2, total, segment_conductance, segment_target,
                  now - start_time, next1, next2);
      x1 = next1;
      x2 = next2;
    end
    start_time = now;
    vctrl = vdd - x2;
    total = current - well_current(x2);
    segment_conductance = conductance;
    segment_target = target;
    change = change + 1;
  endfunction

  always @(pump_change or temperature_change) begin_segment();

  initial forever begin
    #(refresh);
    if (pd) @(negedge pd);
    if ($realtime - start_time >= 0.999 * refresh) begin_segment();
  end

endmodule
