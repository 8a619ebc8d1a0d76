// Zigzag band state machine with freeze, override and calibration failure.
`timescale 1ns / 1ps

module punvo_band
  import punvo_logic_pkg::*;
(
  input  logic             clock,
  input  logic             reset_n,
  input  sequencer_state_t state,
  input  logic             comp_hi,          // synchronised
  input  logic             comp_lo,          // synchronised
  input  logic             lock,
  input  logic             freeze,
  input  logic             override_enable,
  input  logic [4:0]       override_band,
  input  logic [4:0]       preset_band,      // table band for the current N
  output logic [4:0]       band,
  output logic             cal_fail,
  output logic             toggling          // three reversals in a row
);

  localparam logic [6:0] STEP_WAIT = 7'd127;

  logic [6:0] wait_count;
  logic       locked_once;
  logic       stepped;                       // a step since the restart
  logic       last_up;
  logic [1:0] reversals;

  logic frozen, step_up, step_down;

  // Freeze counts only after the first lock of a restart, so a restart with
  // freeze set still calibrates.
  assign frozen    = freeze && locked_once;
  assign step_up   = comp_lo && !comp_hi;
  assign step_down = comp_hi && !comp_lo;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      band        <= '0;
      cal_fail    <= 1'b0;
      toggling    <= 1'b0;
      wait_count  <= '0;
      locked_once <= 1'b0;
      stepped     <= 1'b0;
      last_up     <= 1'b0;
      reversals   <= '0;
    end else begin
      case (state)
        STATE_BIAS, STATE_PRESET: begin
          band        <= override_enable ? override_band : preset_band;
          cal_fail    <= 1'b0;
          toggling    <= 1'b0;
          wait_count  <= '0;
          locked_once <= 1'b0;
          stepped     <= 1'b0;
          reversals   <= '0;
        end

        STATE_RELEASE: begin
          wait_count <= STEP_WAIT;
          if (override_enable) band <= override_band;
        end

        STATE_TRACK: begin
          if (lock) locked_once <= 1'b1;

          if (override_enable) begin
            band <= override_band;
          end else if (wait_count != '0) begin
            wait_count <= wait_count - 7'd1;
          end else if (!frozen && (step_up || step_down)) begin

            // End of range
            if ((step_up && band == 5'd31) || (step_down && band == 5'd0)) begin
              cal_fail <= 1'b1;

            // One code, then wait
            end else begin
              band       <= step_up ? band + 5'd1 : band - 5'd1;
              wait_count <= STEP_WAIT;
              stepped    <= 1'b1;
              last_up    <= step_up;
              if (stepped && last_up != step_up) begin
                if (reversals == 2'd2) toggling <= 1'b1;
                else                   reversals <= reversals + 2'd1;
              end else begin
                reversals <= '0;
              end
            end
          end
        end

        default: ;
      endcase
    end

endmodule
