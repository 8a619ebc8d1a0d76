// Sequencer states shared by the logic blocks.
package punvo_logic_pkg;

  // Encoded as read in STATUS[7:5]
  typedef enum logic [2:0] {
    STATE_BIAS    = 3'd0,
    STATE_PRESET  = 3'd1,
    STATE_RELEASE = 3'd2,
    STATE_TRACK   = 3'd3,
    STATE_HOLD    = 3'd4
  } sequencer_state_t;

endpackage
