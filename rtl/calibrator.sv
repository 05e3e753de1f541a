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
  output logic signed [6:0] code,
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
  logic signed [6:0] low, high, boundary, first;

  assign low      = cal_sel[1] ? -7'sd7 : 7'sd0;
  assign high     = cal_sel[1] ?  7'sd7 : 7'sd31;
  assign busy     = step == SETTLE || step == DECIDE || step == COMMIT;
  assign done     = step == FINISHED;
  assign timeout  = step == STUCK;

  // With the inputs swapped the comparator answers the opposite question
  assign raise    = cal_out ^ cal_swap;

  // First code that no longer asks to be raised
  assign boundary = heading ? code : code + 7'sd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step       <= IDLE;
      cal_sel    <= 2'd0;
      cal_swap   <= 1'b0;
      code       <= 7'sd16;
      wait_count <= 4'd0;
      steps      <= 6'd0;
      moved      <= 1'b0;
      heading    <= 1'b0;
      first      <= 7'sd0;
    end else if (start) begin
      step       <= SETTLE;
      cal_sel    <= 2'd0;
      cal_swap   <= 1'b0;
      code       <= 7'sd16;
      wait_count <= settle;
      steps      <= 6'd0;
      moved      <= 1'b0;
    end else
      case (step)
        SETTLE:
          if (wait_count == 4'd0) step <= DECIDE;
          else                    wait_count <= wait_count - 4'd1;

        // Track the code one step a comparison until the answer turns
        DECIDE: begin
          wait_count <= settle;
          step       <= SETTLE;
          if (moved && raise != heading) begin
            moved <= 1'b0;
            steps <= 6'd0;
            if (!cal_swap) begin
              first    <= boundary;
              code     <= boundary;
              cal_swap <= 1'b1;
            end else begin
              code <= (first + boundary) >>> 1;
              step <= COMMIT;
            end
          end else if (steps == LIMIT) begin
            step <= STUCK;
          end else begin
            moved   <= 1'b1;
            heading <= raise;
            steps   <= steps + 6'd1;
            if (raise && code < high)      code <= code + 7'sd1;
            else if (!raise && code > low) code <= code - 7'sd1;
          end
        end

        // The averaged code is written under its own cal_sel before moving on
        COMMIT:
          if (cal_sel == 2'd3) step <= FINISHED;
          else begin
            cal_sel  <= cal_sel + 2'd1;
            cal_swap <= 1'b0;
            code     <= cal_sel == 2'd0 ? 7'sd16 : 7'sd0;
            step     <= SETTLE;
          end

        default: ;
      endcase

endmodule
