// ----------------------------------------------------------------------------
// prbs7_pkg.sv    PRBS7 continuation masks and shared codes
// ----------------------------------------------------------------------------

package prbs7_pkg;

  // Transmit modes, word clock to serial side
  localparam logic [1:0] MODE_PRBS   = 2'd0;
  localparam logic [1:0] MODE_MARKER = 2'd1;
  localparam logic [1:0] MODE_QUIET  = 2'd2;

  // Receive lane modes
  localparam logic [1:0] LANE_HOLD   = 2'd0;
  localparam logic [1:0] LANE_RESYNC = 2'd1;
  localparam logic [1:0] LANE_FRAME  = 2'd2;

  // Error masks of the training checker
  localparam logic [1:0] CHECK_MID  = 2'd0;
  localparam logic [1:0] CHECK_LOW  = 2'd1;
  localparam logic [1:0] CHECK_HIGH = 2'd2;
  localparam logic [1:0] CHECK_ALL  = 2'd3;

  // Slicers, coded as their checker masks
  localparam logic [1:0] SLICER_MID  = CHECK_MID;
  localparam logic [1:0] SLICER_LOW  = CHECK_LOW;
  localparam logic [1:0] SLICER_HIGH = CHECK_HIGH;

  // Time-out causes
  localparam logic [2:0] CAUSE_NONE  = 3'd0;
  localparam logic [2:0] CAUSE_ALIVE = 3'd5;
  localparam logic [2:0] CAUSE_EYE   = 3'd6;
  localparam logic [2:0] CAUSE_FRAME = 3'd7;

  // x^7 + x^6 + 1. Entry n is the mask over the last seven bits (bit 0 the oldest)
  // whose parity is bit n of the continuation.
  localparam int SPAN = 80;

  function automatic logic [7*SPAN-1:0] continuation_masks();
    logic [48:0]       window;
    logic [6:0]        fresh;
    logic [7*SPAN-1:0] masks;
    for (int j = 0; j < 7; j++) window[7*j +: 7] = 7'b1 << j;
    for (int n = 0; n < SPAN; n++) begin
      fresh  = window[6:0] ^ window[13:7];
      window = {fresh, window[48:7]};
      masks[7*n +: 7] = fresh;
    end
    return masks;
  endfunction

  localparam logic [7*SPAN-1:0] MASKS = continuation_masks();

endpackage
