// Divide-by-2 and /6, /7, /8 counter, as a ring-cycle modulus and the feedback clock.
`timescale 1s/1fs
module punvo_divider (
  input  logic       terminal,     // toggles at each terminal count
  input  logic [1:0] n_sel,
  input  real        frequency,    // ring frequency, Hz
  output int         modulus,      // ring cycles to the next feedback edge
  output logic       fb_clk
);

  // n_sel = 3 is never driven; the counter then divides by 8 like the transistor counter.
  function automatic int ring_cycles(logic [1:0] select);
    case (select)
      2'd0: return 12;
      2'd1: return 14;
      default: return 16;
    endcase
  endfunction

  bit counting = 0;

  initial begin
    fb_clk = 0;
    modulus = ring_cycles(n_sel);
  end

  // Until its first terminal count the counter follows n_sel, so the order in which the inputs
  // are set at time zero does not matter.
  always @(n_sel) if (!counting) modulus = ring_cycles(n_sel);

  // The modulus is sampled at terminal count, so a change of N takes effect one edge later.
  always @(terminal) begin
    counting = 1;
    fb_clk = 1;
    modulus = ring_cycles(n_sel);
    if (frequency > 1e3) #(0.5 * modulus / frequency);
    fb_clk = 0;
  end

endmodule
