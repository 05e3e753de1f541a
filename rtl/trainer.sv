// ----------------------------------------------------------------------------
// trainer.sv    Eye search in time, FFE weight and thresholds
// ----------------------------------------------------------------------------

module trainer #(
  parameter int DQS = 16
) (
  input  logic           clk,
  input  logic           reset_n,
  input  logic           start,
  input  logic [DQS-1:0] mask,
  input  logic [3:0]     settle,
  input  logic [1:0]     checks,
  input  logic [1:0]     ffe_max,
  input  logic           error_even,
  input  logic           error_odd,
  output logic [3:0]     dq,
  output logic           seed,
  output logic [1:0]     check,
  output logic           write_timing,
  output logic [4:0]     dly_value,
  output logic           bank_value,
  output logic           write_thr,
  output logic [1:0]     thr_slicer,
  output logic [5:0]     thr_value0,
  output logic [5:0]     thr_value1,
  output logic           write_ck_sel,
  output logic           write_ffe,
  output logic [1:0]     shared_value,
  output logic           busy,
  output logic           done,
  output logic           failed
);

  import prbs7_pkg::*;

  // A threshold scan stops once both banks have passed at least this many steps in a
  // row and fail again; a shorter run can be a few lucky words at an eye's edge.
  localparam logic [5:0] MIN_WINDOW = 6'd4;

  typedef enum logic [2:0] {
    PH_CKSEL, PH_FFE, PH_COARSE, PH_PLACE, PH_THR, PH_FINE, PH_SETTLED
  } phase_t;

  typedef enum logic [3:0] {
    IDLE, OUTER, FIND, SET, SETTLE, SEED, CHECK, DECIDE, SCAN_END, COMMIT,
    OUTER_END, FIX, FINISHED, FAILED
  } step_t;

  phase_t     phase;
  step_t      step;
  logic [1:0] outer, best_outer;
  logic [5:0] best_score, min_score;
  logic [4:0] dq_index;
  logic [5:0] code;
  logic [4:0] last, coarse_first;
  logic [5:0] coarse_len;
  logic       bank, retry;
  logic [3:0] wait_count;
  logic [1:0] words;
  logic       seen_even, seen_odd;

  // Longest error-free run of the scan, one tracker per bank: {run first, run length,
  // best first, best length}
  typedef struct packed {
    logic [5:0] run_first;
    logic [5:0] run_len;
    logic [5:0] best_first;
    logic [5:0] best_len;
  } run_t;

  run_t       run0, run1;
  logic [5:0] centre [2];

  function automatic run_t tracked(input run_t now, input logic ok, input logic [5:0] at);
    run_t next = now;
    if (!ok) next.run_len = 6'd0;
    else begin
      next.run_len = now.run_len + 6'd1;
      if (now.run_len == 6'd0) next.run_first = at;
      if (next.run_len > now.best_len) begin
        next.best_len   = next.run_len;
        next.best_first = next.run_first;
      end
    end
    return next;
  endfunction

  logic       pass, ok0, ok1, closed, seeded, wide;
  logic [1:0] limit;
  logic [5:0] lowest, score;
  logic [4:0] fine_first, fine_last;
  logic [6:0] window_end, coarse_end, next_code;

  // Bank 0's symbols sit on even places of the word unless the banks are swapped
  assign pass   = !(seen_even || seen_odd);
  assign ok0    = !(bank ? seen_odd  : seen_even);
  assign ok1    = !(bank ? seen_even : seen_odd);
  assign closed = run0.best_len >= MIN_WINDOW && !ok0 && run1.best_len >= MIN_WINDOW && !ok1;
  assign seeded = phase != PH_THR;
  assign limit  = phase == PH_CKSEL ? 2'd3 : ffe_max;

  // Every scan but the fine one steps its code by two; the fine scan then refines the
  // delay code by one over the coarse window, from one code outside each of its ends
  assign wide       = phase != PH_FINE;
  assign next_code  = {1'b0, code} + (wide ? 7'd2 : 7'd1);
  assign coarse_end = {2'b00, coarse_first} + {coarse_len, 1'b0} - 7'd1;
  assign fine_first = coarse_first == 5'd0 ? 5'd0 : coarse_first - 5'd1;
  assign fine_last  = coarse_end >= 7'd31 ? 5'd31 : coarse_end[4:0];
  assign centre[0]  = run0.best_first + (wide ? run0.best_len - 6'd1 : (run0.best_len - 6'd1) >> 1);
  assign centre[1]  = run1.best_first + (wide ? run1.best_len - 6'd1 : (run1.best_len - 6'd1) >> 1);

  // A window cut by either end of the delay line counts half, since the eye's centre
  // may lie beyond it
  assign window_end = {1'b0, run0.best_first} + {run0.best_len, 1'b0} - 7'd2;
  assign score      = run0.best_first == 6'd0 || window_end >= 7'd30 ? run0.best_len >> 1
                                                                    : run0.best_len;
  assign lowest     = score < min_score ? score : min_score;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign dq           = dq_index[3:0];
  assign seed         = step == SEED;
  assign write_timing = step == SET && phase != PH_THR;
  assign dly_value    = code[4:0];
  assign bank_value   = bank;
  assign write_thr    = (step == SET && phase == PH_THR) || step == COMMIT;
  assign thr_value0   = step == COMMIT ? centre[0] : code;
  assign thr_value1   = step == COMMIT ? centre[1] : code;
  assign write_ck_sel = phase == PH_CKSEL && (step == OUTER || step == FIX);
  assign write_ffe    = phase == PH_FFE   && (step == OUTER || step == FIX);
  assign shared_value = step == FIX ? best_outer : outer;
  assign busy         = step != IDLE && step != FINISHED && step != FAILED;
  assign done         = step == FINISHED;
  assign failed       = step == FAILED;

  always_comb
    case (phase)
      PH_THR:                check = thr_slicer == SLICER_LOW  ? CHECK_LOW :
                                     thr_slicer == SLICER_HIGH ? CHECK_HIGH : CHECK_MID;
      PH_FINE, PH_SETTLED:   check = CHECK_ALL;
      default:               check = CHECK_MID;
    endcase

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  task automatic clear_runs();
    run0 <= '0;
    run1 <= '0;
  endtask

  task automatic begin_time_scan(input logic [4:0] from, input logic [4:0] to);
    code  <= {1'b0, from};
    last  <= to;
    bank  <= 1'b0;
    retry <= 1'b0;
    clear_runs();
    step  <= SET;
  endtask

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase        <= PH_CKSEL;
      step         <= IDLE;
      outer        <= 2'd0;
      best_outer   <= 2'd0;
      best_score   <= 6'd0;
      min_score    <= 6'd0;
      dq_index     <= 5'd0;
      code         <= 6'd0;
      last         <= 5'd0;
      coarse_first <= 5'd0;
      coarse_len   <= 6'd0;
      bank         <= 1'b0;
      retry        <= 1'b0;
      thr_slicer   <= SLICER_MID;
      wait_count   <= 4'd0;
      words        <= 2'd0;
      seen_even    <= 1'b0;
      seen_odd     <= 1'b0;
      run0         <= '0;
      run1         <= '0;
    end else if (start) begin
      phase      <= PH_CKSEL;
      step       <= OUTER;
      outer      <= 2'd0;
      best_score <= 6'd0;
      best_outer <= 2'd0;
    end else
      case (step)

        // TX phase, then FFE weight: each value scored by its worst DQ
        OUTER:
          if (phase == PH_FFE && ffe_max == 2'd0) begin
            phase    <= PH_COARSE;
            dq_index <= 5'd0;
            step     <= FIND;
          end else begin
            min_score <= 6'd63;
            dq_index  <= 5'd0;
            step      <= FIND;
          end

        FIND:
          if (dq_index[4]) begin
            if (phase == PH_CKSEL || phase == PH_FFE) step <= OUTER_END;
            else                                      step <= FINISHED;
          end else if (!mask[dq_index[3:0]])
            dq_index <= dq_index + 5'd1;
          else begin
            if (phase == PH_SETTLED) phase <= PH_COARSE;
            begin_time_scan(5'd0, 5'd31);
          end

        OUTER_END: begin
          if (outer == 2'd0 || min_score > best_score) begin
            best_score <= min_score;
            best_outer <= outer;
          end
          if (outer == limit) step <= FIX;
          else                step <= OUTER;
          outer <= outer + 2'd1;
        end

        FIX:
          if (phase == PH_CKSEL && best_score == 6'd0) step <= FAILED;
          else if (phase == PH_CKSEL) begin
            phase      <= PH_FFE;
            outer      <= 2'd0;
            best_score <= 6'd0;
            step       <= OUTER;
          end else begin
            phase    <= PH_COARSE;
            dq_index <= 5'd0;
            step     <= FIND;
          end

        // One probe: new codes, settle, seed the checker, check words
        SET: begin
          wait_count <= settle;
          seen_even  <= 1'b0;
          seen_odd   <= 1'b0;
          step       <= SETTLE;
        end

        SETTLE:
          if (wait_count != 4'd0) wait_count <= wait_count - 4'd1;
          else begin
            words <= checks;
            if (seeded) step <= SEED;
            else        step <= CHECK;
          end

        SEED: step <= CHECK;

        CHECK: begin
          seen_even <= seen_even || error_even;
          seen_odd  <= seen_odd  || error_odd;
          if (words == 2'd0) step <= DECIDE;
          else               words <= words - 2'd1;
        end

        DECIDE:
          case (phase)
            PH_PLACE, PH_SETTLED:
              if (pass) begin
                if (phase == PH_PLACE) begin
                  phase      <= PH_THR;
                  thr_slicer <= SLICER_MID;
                  code       <= 6'd0;
                  clear_runs();
                  step       <= SET;
                end else begin
                  dq_index <= dq_index + 5'd1;
                  step     <= FIND;
                end
              end else if (!retry) begin
                bank  <= !bank;
                retry <= 1'b1;
                step  <= SET;
              end else
                step <= FAILED;

            PH_THR: begin
              run0 <= tracked(run0, ok0, code);
              run1 <= tracked(run1, ok1, code);
              if (next_code > 7'd63 || closed) step <= SCAN_END;
              else begin
                code <= next_code[5:0];
                step <= SET;
              end
            end

            // Time scans try the other bank order where the first fails
            default:
              if (!pass && !retry) begin
                bank  <= !bank;
                retry <= 1'b1;
                step  <= SET;
              end else begin
                retry <= 1'b0;
                run0  <= tracked(run0, pass, code);
                if (next_code > {2'b00, last}) step <= SCAN_END;
                else begin
                  code <= next_code[5:0];
                  step <= SET;
                end
              end
          endcase

        SCAN_END:
          case (phase)
            // A value whose worst DQ so far is no better than the best is dropped early
            PH_CKSEL, PH_FFE: begin
              min_score <= lowest;
              dq_index  <= dq_index + 5'd1;
              if (outer != 2'd0 && lowest <= best_score) step <= OUTER_END;
              else                                        step <= FIND;
            end

            PH_COARSE, PH_FINE:
              if (run0.best_len == 6'd0) step <= FAILED;
              else begin
                if (phase == PH_COARSE) begin
                  coarse_first <= run0.best_first[4:0];
                  coarse_len   <= run0.best_len;
                end
                if (phase == PH_COARSE) phase <= PH_PLACE;
                else                    phase <= PH_SETTLED;
                code  <= centre[0];
                bank  <= 1'b0;
                retry <= 1'b0;
                step  <= SET;
              end

            default: step <= COMMIT;
          endcase

        // Thresholds at the centres, then the next slicer or the fine search
        COMMIT:
          if (run0.best_len == 6'd0 || run1.best_len == 6'd0) step <= FAILED;
          else if (thr_slicer == SLICER_HIGH) begin
            phase <= PH_FINE;
            begin_time_scan(fine_first, fine_last);
          end else begin
            thr_slicer <= thr_slicer == SLICER_MID ? SLICER_LOW : SLICER_HIGH;
            code       <= 6'd0;
            clear_runs();
            step       <= SET;
          end

        default: ;
      endcase

endmodule
