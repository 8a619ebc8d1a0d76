// Bias current level after a fall of pd, as a share of its settled value.
`timescale 1s/1fs
module punvo_bias (
  input  logic pd,
  input  logic bias_fast,
  output real  start_time,   // segment start, seconds
  output real  start_level,
  output real  target,
  output real  tau,
  output int   change
);
  import punvo_model_pkg::*;

  real tau_fast, tau_slow, tau_off;

  // The filtered nbias settles with the bypass closed (bias_fast high) at the beta multiplier's
  // own start-up rate, and with tau_slow of the low-pass filter once it opens.
  initial begin
    tau_fast = value("bias.tau_fast");
    tau_slow = value("bias.tau_slow");
    tau_off = value("bias.tau_off");
    start_time = 0.0;
    start_level = value_or("bias.initial", 0.0);
    target = start_level;
    tau = tau_fast;
    change = 0;
    update();
  end

  function automatic void update();
    real now;
    now = $realtime;
    start_level = bias_at(start_level, target, tau, now - start_time);
    start_time = now;
    target = pd ? 0.0 : 1.0;
    tau = pd ? tau_off : (bias_fast ? tau_fast : tau_slow);
    change = change + 1;
  endfunction

  always @(pd or bias_fast) update();

endmodule
