// Charge pump: coded UP and DN currents against V_ctrl, and the preset amplifier.
`timescale 1s/1fs
module punvo_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] icp,
  input  logic       preset,
  input  logic       pd,
  input  real        vctrl,
  output real        current,       // drawn out of vctrl, amperes
  output real        conductance,   // preset amplifier towards V_mid, siemens
  output real        target,        // V_mid, down from VDD
  output int         change
);
  import punvo_model_pkg::*;

  real vdd, v_high, v_mid, v_low, clamp, preset_conductance;
  int  temperatures;
  real celsius[8];
  real up_current[8][8][3];      // code, temperature, level
  real dn_current[8][8][3];
  string levels[3] = '{"high", "mid", "low"};

  // Currents are measured at V_H, V_mid and V_L and follow a quadratic through them;
  // V_ctrl is held inside clamp of the window so the quadratic is never used far outside.
  // With pump.temperatures the points are measured at each temperature and interpolated
  // linearly in between; without it the one set of points holds at every temperature.
  initial begin
    vdd = value("vdd");
    v_high = value("window.v_high_rise");
    v_mid = value("window.v_mid");
    v_low = value("window.v_low_fall");
    clamp = value("pump.clamp");
    preset_conductance = value("pump.preset_conductance");
    temperatures = has("pump.temperatures") ? int'(value("pump.temperatures")) : 0;
    if (temperatures < 0 || temperatures > 8) $fatal(1, "model: %0d pump temperatures", temperatures);
    for (int k = 0; k < (temperatures > 0 ? temperatures : 1); k++) begin
      if (temperatures > 0) begin
        celsius[k] = value($sformatf("pump.temperature.%0d", k));
        if (k > 0 && celsius[k] <= celsius[k - 1]) $fatal(1, "model: pump temperatures out of order");
      end
      for (int code = 0; code < 8; code++)
        for (int level = 0; level < 3; level++) begin
          up_current[code][k][level] = value(key("up", code, level, k));
          dn_current[code][k][level] = value(key("dn", code, level, k));
        end
    end
    target = vdd - v_mid;
    change = 0;
    update();
  end

  function automatic string key(string mode, int code, int level, int k);
    if (temperatures == 0) return $sformatf("pump.%s.%0d.%s", mode, code, levels[level]);
    return $sformatf("pump.%s.%0d.%s.%0d", mode, code, levels[level], k);
  endfunction

  // POINTS AT THE DIE TEMPERATURE
  function automatic real across(real column[8]);
    return across_temperature(column, celsius, temperatures, temperature);
  endfunction

  function automatic real at(real points_by_temperature[8][3], real voltage);
    real held;
    real points[3];
    real column[8];
    for (int level = 0; level < 3; level++) begin
      for (int k = 0; k < 8; k++) column[k] = points_by_temperature[k][level];
      points[level] = across(column);
    end
    held = voltage;
    if (held > v_high + clamp) held = v_high + clamp;
    if (held < v_low - clamp) held = v_low - clamp;
    return lagrange(held, v_high, points[0], v_mid, points[1], v_low, points[2]);
  endfunction

  function automatic void update();
    real sink, source;
    sink = (up && !pd) ? at(up_current[icp], vctrl) : 0.0;
    source = (dn && !pd) ? at(dn_current[icp], vctrl) : 0.0;
    current = sink - source;
    conductance = (preset && !pd) ? preset_conductance : 0.0;
    change = change + 1;
  endfunction

  always @(up or dn or icp or preset or pd or temperature_change) update();

endmodule
