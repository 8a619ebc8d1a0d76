// Two-flop synchroniser for a single asynchronous level.
`timescale 1ns / 1ps

module punvo_sync (
  input  logic clock,
  input  logic reset_n,
  input  logic data,
  output logic synced
);

  logic first;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {synced, first} <= 2'b00;
    else          {synced, first} <= {first, data};

endmodule
