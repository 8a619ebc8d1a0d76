package punvo_tables;

  function automatic logic [4:0] preset_band(input logic [1:0] n_sel);
    case (n_sel)
      2'd0: preset_band = 5'd11;
      2'd1: preset_band = 5'd15;
      2'd2: preset_band = 5'd20;
      default: preset_band = 5'd20;
    endcase
  endfunction

  function automatic logic [2:0] pump_code(input logic [4:0] band);
    case (band)
      5'd2: pump_code = 3'd1;
      5'd11: pump_code = 3'd3;
      5'd20: pump_code = 3'd5;
      5'd21: pump_code = 3'd6;
      default: pump_code = 3'd0;
    endcase
  endfunction

endpackage
