// Prints the generated preset band for N = 16 and the pump code of every band.
`timescale 1ns / 1ps

module punvo_tables_dump;
  initial begin
    $display("preset_band = %0d", punvo_tables::preset_band(2'd2));
    for (int band = 0; band < 32; band++)
      $display("pump_code_%0d = %0d", band, punvo_tables::pump_code(5'(band)));
  end
endmodule
