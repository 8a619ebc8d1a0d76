// Reference watchdog counting feedback edges between reference toggles.
`timescale 1ns / 1ps

module punvo_watchdog (
  input  logic feedback_clock,
  input  logic reset_n,
  input  logic reference_toggle,   // from the reference domain
  input  logic acknowledge,        // reference domain has seen fired
  output logic fired
);

  logic       toggle_synced, toggle_last, acknowledge_synced;
  logic [5:0] count;

  punvo_sync toggle_sync (
    .clock(feedback_clock), .reset_n, .data(reference_toggle), .synced(toggle_synced)
  );

  punvo_sync acknowledge_sync (
    .clock(feedback_clock), .reset_n, .data(acknowledge), .synced(acknowledge_synced)
  );

  // Count until a toggle
  always_ff @(posedge feedback_clock or negedge reset_n)
    if (!reset_n) begin
      toggle_last <= 1'b0;
      count       <= '0;
    end else begin
      toggle_last <= toggle_synced;
      if (toggle_synced != toggle_last) count <= '0;
      else if (count != '1)             count <= count + 6'd1;
    end

  // Fired holds until the reference domain acknowledges it
  always_ff @(posedge feedback_clock or negedge reset_n)
    if (!reset_n)                fired <= 1'b0;
    else if (count == '1)        fired <= 1'b1;
    else if (acknowledge_synced) fired <= 1'b0;

endmodule
