// Start-up sequencer: bias settle, band preset, release and tracking.
`timescale 1ns / 1ps

module punvo_sequencer
  import punvo_logic_pkg::*;
(
  input  logic             clock,
  input  logic             reset_n,          // held low while pd is high
  input  logic             restart,          // new N written
  input  logic             reference_lost,   // watchdog, synchronised
  output sequencer_state_t state
);

  localparam int BIAS_CYCLES   = 64;
  localparam int PRESET_CYCLES = 100;

  logic [6:0] count;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_BIAS;
      count <= '0;
    end else if (restart && state != STATE_BIAS) begin
      state <= STATE_PRESET;
      count <= '0;
    end else begin
      case (state)
        STATE_BIAS:
          if (count == 7'(BIAS_CYCLES - 1)) begin
            state <= STATE_PRESET;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end

        STATE_PRESET:
          if (count == 7'(PRESET_CYCLES - 1)) begin
            state <= STATE_RELEASE;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end

        STATE_RELEASE:
          if (reference_lost) state <= STATE_HOLD;
          else                state <= STATE_TRACK;

        STATE_TRACK:
          if (reference_lost) begin
            state <= STATE_HOLD;
            count <= '0;
          end

        // V_ctrl is preset again before the release, with the band kept
        STATE_HOLD:
          if (reference_lost) begin
            count <= '0;
          end else if (count == 7'(PRESET_CYCLES - 1)) begin
            state <= STATE_RELEASE;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end

        default:
          state <= STATE_BIAS;
      endcase
    end

endmodule
