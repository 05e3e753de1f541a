// ----------------------------------------------------------------------------
// sequencer.sv    Bring-up, idle and wake sequence
// ----------------------------------------------------------------------------

module sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       idle_request,
  input  logic       skip_cal,
  input  logic       skip_train,
  input  logic       cal_done,
  input  logic       cal_timeout,
  input  logic [1:0] cal_sel,
  input  logic       train_done,
  input  logic       train_failed,
  input  logic       all_alive,
  input  logic       all_framed,
  output logic       cal_start,
  output logic       train_start,
  output logic [1:0] lane_mode,
  output logic [1:0] tx_mode,
  output logic       idle,
  output logic       cal_ok,
  output logic       trained,
  output logic       timeout,
  output logic [2:0] cause,
  output logic       busy,
  output logic [2:0] state_code
);

  import prbs7_pkg::*;

  // Word clocks allowed for the receive clocks, the marker's length after a wake and
  // the framing time, which covers the marker's trip to every lane. Calibration times
  // out in its own loop, and every training scan ends by its code range.
  localparam logic [6:0] ALIVE_LIMIT  = 7'd64;
  localparam logic [6:0] MARKER_WORDS = 7'd8;
  localparam logic [6:0] FRAME_WORDS  = 7'd16;

  typedef enum logic [2:0] {WAIT, CAL, ALIVE, TRAIN, FRAME, READY, SLEEP, FAIL} state_t;

  state_t      state;
  logic [6:0]  elapsed;
  logic        from_training;

  assign state_code  = state;
  assign busy        = state == CAL || state == ALIVE || state == TRAIN || state == FRAME;
  assign idle        = state == SLEEP;
  assign cal_start   = state == CAL   && elapsed == 7'd0;
  assign train_start = state == TRAIN && elapsed == 7'd0;

  // The lanes take their mode from a flop, a word clock after the state, which keeps
  // the sixteen lanes' framing logic apart from the state decode in synthesis
  logic [1:0] mode_now;

  always_comb
    case (state)
      ALIVE:   mode_now = LANE_RESYNC;
      FRAME:   mode_now = elapsed == 7'd0 ? LANE_RESYNC : LANE_FRAME;
      default: mode_now = LANE_HOLD;
    endcase

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) lane_mode <= LANE_HOLD;
    else          lane_mode <= mode_now;

  always_comb
    case (state)
      FRAME:   tx_mode = elapsed < MARKER_WORDS ? MODE_MARKER : MODE_PRBS;
      SLEEP:   tx_mode = MODE_QUIET;
      default: tx_mode = MODE_PRBS;
    endcase

  task automatic go(input state_t next);
    state   <= next;
    elapsed <= 7'd0;
  endtask

  task automatic fail(input logic [2:0] why);
    go(FAIL);
    timeout <= 1'b1;
    cause   <= why;
  endtask

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= WAIT;
      elapsed       <= 7'd0;
      from_training <= 1'b0;
      cal_ok        <= 1'b0;
      trained       <= 1'b0;
      timeout       <= 1'b0;
      cause         <= CAUSE_NONE;
    end else if (start) begin
      cal_ok  <= 1'b0;
      trained <= 1'b0;
      timeout <= 1'b0;
      cause   <= CAUSE_NONE;
      if (skip_cal) begin
        cal_ok <= 1'b1;
        go(ALIVE);
      end else
        go(CAL);
    end else begin
      elapsed <= elapsed == '1 ? elapsed : elapsed + 7'd1;
      case (state)
        // The loops report done and failed until their next start, so the first word
        // of each step ignores them
        CAL:
          if (elapsed == 7'd0) ;
          else if (cal_done) begin
            cal_ok <= 1'b1;
            go(ALIVE);
          end else if (cal_timeout)
            fail({1'b0, cal_sel} + 3'd1);

        // Receive clocks running on every trained DQ before any probe
        ALIVE:
          if (all_alive && elapsed > 7'd2) begin
            from_training <= !skip_train;
            if (skip_train) go(FRAME);
            else            go(TRAIN);
          end else if (elapsed == ALIVE_LIMIT)
            fail(CAUSE_ALIVE);

        TRAIN:
          if (elapsed == 7'd0) ;
          else if (train_done) go(FRAME);
          else if (train_failed) fail(CAUSE_EYE);

        // Marker words, then PRBS7 from its seed; each DQ frames on the marker
        FRAME:
          if (elapsed == FRAME_WORDS) begin
            if (all_framed) begin
              trained       <= trained || from_training;
              from_training <= 1'b0;
              go(READY);
            end else
              fail(CAUSE_FRAME);
          end

        READY:
          if (idle_request) go(SLEEP);

        SLEEP:
          if (!idle_request) go(FRAME);

        default: ;
      endcase
    end

endmodule
