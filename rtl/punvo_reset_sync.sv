// Reset with asynchronous assertion and release on the clock.
`timescale 1ns / 1ps

module punvo_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic synced_reset_n
);

  logic first;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {synced_reset_n, first} <= 2'b00;
    else          {synced_reset_n, first} <= {first, 1'b1};

endmodule
