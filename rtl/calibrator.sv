// ----------------------------------------------------------------------------
// calibrator.sv    Impedance and level-trim loop on cal_cmp
// ----------------------------------------------------------------------------

module calibrator (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic              cal_out,
  input  logic [3:0]        settle,
  output logic [1:0]        cal_sel,
  output logic              cal_swap,
  output logic signed [5:0] code,
  output logic              busy,
  output logic              done,
  output logic              timeout
);

  // Comparisons a pass may take before it is declared stuck
  localparam logic [5:0] LIMIT = 6'd48;

  typedef enum logic [2:0] {IDLE, SETTLE, DECIDE, COMMIT, FINISHED, STUCK} step_t;

  step_t             step;
  logic [3:0]        wait_count;
  logic [5:0]        steps;
  logic              moved, heading, raise;
  logic signed [5:0] low, high, boundary, first;
  logic signed [6:0] total;

  assign low      = cal_sel[1] ? -6'sd7 : 6'sd0;
  assign high     = cal_sel[1] ?  6'sd7 : 6'sd31;
  assign busy     = step == SETTLE || step == DECIDE || step == COMMIT;
  assign done     = step == FINISHED;
  assign timeout  = step == STUCK;

  // With the inputs swapped the comparator answers the opposite question
  assign raise    = cal_out ^ cal_swap;

  // First code that no longer asks to be raised, and the mean of both passes' codes
  assign boundary = heading ? code : code + 6'sd1;
  assign total    = first + boundary;

  // Sequence state and the ports toward cal_cmp
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step     <= IDLE;
      cal_sel  <= 2'd0;
      cal_swap <= 1'b0;
    end else if (start) begin
      step     <= SETTLE;
      cal_sel  <= 2'd0;
      cal_swap <= 1'b0;
    end else
      case (step)
        SETTLE:
          if (wait_count == 4'd0) step <= DECIDE;

        DECIDE:
          if (moved && raise != heading) begin
            cal_swap <= !cal_swap;
            if (cal_swap) step <= COMMIT;
            else          step <= SETTLE;
          end else if (steps == LIMIT)
            step <= STUCK;
          else
            step <= SETTLE;

        // The averaged code is written under its own cal_sel before moving on
        COMMIT:
          if (cal_sel == 2'd3) step <= FINISHED;
          else begin
            cal_sel <= cal_sel + 2'd1;
            step    <= SETTLE;
          end

        default: ;
      endcase

  // Search registers, all loaded at start; the code tracks the answer one step a
  // comparison until it turns
  always_ff @(posedge clk)
    if (start) begin
      code       <= 6'sd16;
      wait_count <= settle;
      steps      <= 6'd0;
      moved      <= 1'b0;
    end else
      case (step)
        SETTLE:
          if (wait_count != 4'd0) wait_count <= wait_count - 4'd1;

        DECIDE: begin
          wait_count <= settle;
          if (moved && raise != heading) begin
            moved <= 1'b0;
            steps <= 6'd0;
            first <= boundary;
            code  <= cal_swap ? 6'(total >>> 1) : boundary;
          end else begin
            moved   <= 1'b1;
            heading <= raise;
            steps   <= steps + 6'd1;
            if (raise && code != high)      code <= code + 6'sd1;
            else if (!raise && code != low) code <= code - 6'sd1;
          end
        end

        COMMIT:
          code <= cal_sel == 2'd0 ? 6'sd16 : 6'sd0;

        default: ;
      endcase

endmodule
