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
  real up_current[8][3];
  real dn_current[8][3];

  // Currents are measured at V_H, V_mid and V_L and follow a quadratic through them;
  // V_ctrl is held inside clamp of the window so the quadratic is never used far outside.
  initial begin
    vdd = value("vdd");
    v_high = value("window.v_high_rise");
    v_mid = value("window.v_mid");
    v_low = value("window.v_low_fall");
    clamp = value("pump.clamp");
    preset_conductance = value("pump.preset_conductance");
    for (int code = 0; code < 8; code++) begin
      up_current[code][0] = value($sformatf("pump.up.%0d.high", code));
      up_current[code][1] = value($sformatf("pump.up.%0d.mid", code));
      up_current[code][2] = value($sformatf("pump.up.%0d.low", code));
      dn_current[code][0] = value($sformatf("pump.dn.%0d.high", code));
      dn_current[code][1] = value($sformatf("pump.dn.%0d.mid", code));
      dn_current[code][2] = value($sformatf("pump.dn.%0d.low", code));
    end
    target = vdd - v_mid;
    change = 0;
    update();
  end

  function automatic real at(real points[3], real voltage);
    real held;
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

  always @(up or dn or icp or preset or pd) update();

endmodule
