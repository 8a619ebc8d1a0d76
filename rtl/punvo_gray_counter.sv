// Free-running Gray-coded count of feedback edges.
`timescale 1ns / 1ps

module punvo_gray_counter #(
  parameter int WIDTH = 8
) (
  input  logic             clock,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count, next;

  assign next = count + WIDTH'(1);

  // Registered Gray output, so a sample in another domain sees one changing bit
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
