// Counting lock detector with a signed accumulator across windows.
`timescale 1ns / 1ps

module punvo_lock
  import punvo_logic_pkg::*;
(
  input  logic             clock,
  input  logic             reset_n,
  input  logic             reference_lost,   // watchdog, asynchronous
  input  logic [7:0]       feedback_gray,    // from the feedback domain
  input  sequencer_state_t state,
  input  logic             comp_hi,          // synchronised
  input  logic             comp_lo,          // synchronised
  input  logic             cal_fail,
  output logic             lock,
  output logic             lock_lost,        // pulse on a slip or cal_fail in lock
  output logic             armed             // lock seen since the restart
);

  localparam logic [5:0] LAST_CYCLE   = 6'd63;
  localparam logic [1:0] CLEAN_TO_SET = 2'd3;

  // CAPTURE ON THE FALLING EDGE

  // The locked feedback edge sits on the rising reference edge, so the count is
  // sampled half a period away from it. Two stages for metastability.
  logic [7:0] capture_first, capture;

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) {capture, capture_first} <= '0;
    else          {capture, capture_first} <= {capture_first, feedback_gray};

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    for (int i = 0; i < 8; i++) gray_to_binary[i] = ^(gray >> i);
  endfunction

  // WINDOW DIFFERENCE

  logic [5:0]        window_count;
  logic [7:0]        count_now, count_previous;
  logic              baseline;
  logic              comparator_seen;
  logic signed [1:0] accumulated;
  logic [1:0]        clean_windows;

  logic               window_end, clean, slip;
  logic signed [9:0]  difference, sum;

  assign count_now  = gray_to_binary(capture);
  assign window_end = window_count == LAST_CYCLE;
  assign difference = $signed({2'b00, count_now - count_previous}) - 10'sd64;
  assign sum        = difference + 10'(accumulated);
  assign slip       = sum > 10'sd1 || sum < -10'sd1;
  assign clean      = !comparator_seen && !comp_hi && !comp_lo && !cal_fail;

  // A window sum that stays within one count is a reading landing on either
  // side of a count change, so it telescopes and never accumulates.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      window_count    <= '0;
      count_previous  <= '0;
      baseline        <= 1'b0;
      comparator_seen <= 1'b0;
      accumulated     <= '0;
      clean_windows   <= '0;
      lock_lost       <= 1'b0;
    end else begin
      lock_lost <= 1'b0;

      if (state != STATE_TRACK) begin
        window_count    <= '0;
        baseline        <= 1'b0;
        comparator_seen <= 1'b0;
        accumulated     <= '0;
        clean_windows   <= '0;
      end else begin
        window_count    <= window_count + 6'd1;
        comparator_seen <= comparator_seen || comp_hi || comp_lo;

        if (window_end) begin
          count_previous  <= count_now;
          baseline        <= 1'b1;
          comparator_seen <= 1'b0;

          if (baseline) begin
            if (slip) begin
              accumulated   <= '0;
              clean_windows <= '0;
              lock_lost     <= lock;
            end else if (lock) begin
              accumulated <= sum[1:0];
            end else if (clean) begin
              accumulated <= sum[1:0];
              if (clean_windows != CLEAN_TO_SET) clean_windows <= clean_windows + 2'd1;
            end else begin
              accumulated   <= '0;
              clean_windows <= '0;
            end
          end
        end

        if (cal_fail && lock) lock_lost <= 1'b1;
      end
    end

  // LOCK FLAG

  // The watchdog clears lock without a reference clock.
  logic lock_reset_n;

  assign lock_reset_n = reset_n && !reference_lost;

  always_ff @(posedge clock or negedge lock_reset_n)
    if (!lock_reset_n) begin
      lock <= 1'b0;
    end else if (state != STATE_TRACK || cal_fail) begin
      lock <= 1'b0;
    end else if (window_end && baseline) begin
      if (slip)                                                   lock <= 1'b0;
      else if (!lock && clean && clean_windows == CLEAN_TO_SET)   lock <= 1'b1;
    end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)                                             armed <= 1'b0;
    else if (state == STATE_BIAS || state == STATE_PRESET)   armed <= 1'b0;
    else if (lock)                                            armed <= 1'b1;

endmodule
