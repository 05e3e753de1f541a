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
  localparam logic [4:0] MIN_WINDOW = 5'd4;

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
  logic [4:0] best_score, min_score;
  logic [4:0] dq_index;
  logic [5:0] code;
  logic [3:0] coarse_top;
  logic [4:0] coarse_len;
  logic       bank, retry;
  logic [3:0] words;
  logic       seen_even, seen_odd;

  // Longest error-free run of the scan, one tracker per bank. A run is kept by its
  // length and its last step, and the best one by the same; the first step follows.
  // A step is a code of the fine scan and two codes of every other scan, so 32 steps
  // cover each scan and a 32-step run, the whole delay line, counts as 31.
  typedef struct packed {
    logic [4:0] run_len;
    logic [4:0] best_len;
    logic [4:0] best_end;
  } run_t;

  run_t       run0, run1;
  logic       run_from_zero, best_from_zero;
  logic [4:0] at;
  logic [5:0] centre0, centre1;

  function automatic run_t tracked(input run_t now, input logic ok, input logic [4:0] at);
    run_t next = now;
    next.run_len = ok ? now.run_len + {4'd0, !(&now.run_len)} : 5'd0;
    if (ok && now.run_len >= now.best_len) begin
      next.best_len = next.run_len;
      next.best_end = at;
    end
    return next;
  endfunction

  // A window's centre in codes: its length less one codes before its end where the
  // scan steps by two, and half its length, rounded down, where it steps by one
  function automatic logic [5:0] centred(input run_t now, input logic wide);
    return wide ? {now.best_end, 1'b0} - {1'b0, now.best_len - 5'd1}
                : {1'b0, now.best_end} - {2'b00, now.best_len[4:1]};
  endfunction

  logic       pass, ok0, ok1, closed, seeded, wide, scan_over, again, bank_next;
  logic [5:0] code_next;
  logic [1:0] limit;
  logic [4:0] score, lowest;
  logic [4:0] fine_from, below;

  // Bank 0's decisions take the even places of the word in either bank order
  assign pass    = !(seen_even || seen_odd);
  assign ok0     = !seen_even;
  assign ok1     = !seen_odd;
  assign closed  = run0.best_len >= MIN_WINDOW && !ok0 && run1.best_len >= MIN_WINDOW && !ok1;
  assign seeded  = phase != PH_THR;
  assign limit   = phase == PH_CKSEL ? 2'd3 : ffe_max;
  assign wide    = phase != PH_FINE;
  assign at      = wide ? code[5:1] : code[4:0];
  assign centre0 = centred(run0, wide);
  assign centre1 = centred(run1, wide);

  assign scan_over = phase == PH_THR  ? code == 6'd62 || closed :
                     phase == PH_FINE ? code[4:0] == {coarse_top, 1'b1} : code[4:0] == 5'd30;

  // A window cut by either end of the delay line counts half, since the eye's centre
  // may lie beyond it
  assign score  = best_from_zero || run0.best_end[3:0] == 4'hF ? run0.best_len >> 1
                                                                : run0.best_len;
  assign lowest = score < min_score ? score : min_score;

  // The fine scan runs by ones over the coarse window and one code outside each end.
  // The coarse window ends on an even code, so the fine scan ends on the odd one after.
  assign below     = {1'b0, coarse_top} - coarse_len;
  assign fine_from = below[4] ? 5'd0 : {below[3:0], 1'b1};

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign dq           = dq_index[3:0];
  assign seed         = step == SEED;
  assign write_timing = (step == SET || again) && phase != PH_THR;
  assign dly_value    = code_next[4:0];
  assign bank_value   = bank_next;
  assign write_thr    = ((step == SET || again) && phase == PH_THR) || step == COMMIT;
  assign thr_value0   = step == COMMIT ? centre0 : code_next;
  assign thr_value1   = step == COMMIT ? centre1 : code_next;
  assign write_ck_sel = phase == PH_CKSEL && (step == OUTER || step == FIX);
  assign write_ffe    = phase == PH_FFE   && (step == OUTER || step == FIX);
  assign shared_value = step == FIX ? best_outer : outer;
  assign busy         = step != IDLE && step != FINISHED && step != FAILED;
  assign done         = step == FINISHED;
  assign failed       = step == FAILED;

  // The checker's mask names the slicer whose thresholds are searched
  assign thr_slicer = check;

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // A probe that leads straight into the next one writes the next codes as it
  // decides, which saves the word clock a separate write would take
  always_comb begin
    again     = 1'b0;
    code_next = code;
    bank_next = bank;
    if (step == DECIDE)
      case (phase)
        PH_PLACE, PH_SETTLED:
          if (!pass && !retry) begin
            again     = 1'b1;
            bank_next = !bank;
          end

        PH_THR: begin
          again     = !scan_over;
          code_next = code + 6'd2;
        end

        default:
          if (!pass && !retry) begin
            again     = 1'b1;
            bank_next = !bank;
          end else begin
            again     = !scan_over;
            code_next = code + (wide ? 6'd2 : 6'd1);
          end
      endcase
  end

  // Only the sequence state and the DQ index are reset, synchronously, since reset_n
  // is low for word clocks after rst_n rises. Every register of a scan is loaded
  // before the scan reads it, so those flops keep their enables and need no reset.
  always_ff @(posedge clk)
    if (!reset_n) begin
      phase    <= PH_CKSEL;
      step     <= IDLE;
      dq_index <= 5'd0;
    end else if (start) begin
      phase      <= PH_CKSEL;
      step       <= OUTER;
      outer      <= 2'd0;
      best_score <= 5'd0;
      best_outer <= 2'd0;
    end else
      case (step)

        // TX phase, then FFE weight: each value scored by its worst DQ
        OUTER: begin
          min_score <= 5'd31;
          dq_index  <= 5'd0;
          step      <= FIND;
          if (phase == PH_FFE && ffe_max == 2'd0) phase <= PH_COARSE;
        end

        // Every DQ of a value that gets this far scored above the best, so the value
        // becomes the best
        FIND:
          if (dq_index[4]) begin
            if (phase == PH_CKSEL || phase == PH_FFE) begin
              best_score <= min_score;
              best_outer <= outer;
              step       <= OUTER_END;
            end else
              step <= FINISHED;
          end else if (!mask[dq_index[3:0]])
            dq_index <= dq_index + 5'd1;
          else begin
            if (phase == PH_SETTLED) phase <= PH_COARSE;
            code          <= 6'd0;
            check         <= CHECK_MID;
            bank          <= 1'b0;
            retry         <= 1'b0;
            run0.run_len  <= 5'd0;
            run0.best_len <= 5'd0;
            step          <= SET;
          end

        OUTER_END: begin
          outer <= outer + 2'd1;
          if (outer == limit) step <= FIX;
          else                step <= OUTER;
        end

        FIX:
          if (phase == PH_CKSEL && best_score == 5'd0) step <= FAILED;
          else if (phase == PH_CKSEL) begin
            phase      <= PH_FFE;
            outer      <= 2'd0;
            best_score <= 5'd0;
            step       <= OUTER;
          end else begin
            phase    <= PH_COARSE;
            dq_index <= 5'd0;
            step     <= FIND;
          end

        // One probe: new codes, settle, seed the checker, check words
        SET: begin
          words     <= settle;
          seen_even <= 1'b0;
          seen_odd  <= 1'b0;
          step      <= SETTLE;
        end

        SETTLE:
          if (words != 4'd0) words <= words - 4'd1;
          else begin
            words <= {2'b00, checks};
            if (seeded) step <= SEED;
            else        step <= CHECK;
          end

        SEED: step <= CHECK;

        CHECK: begin
          seen_even <= seen_even || error_even;
          seen_odd  <= seen_odd  || error_odd;
          if (words == 4'd0) step <= DECIDE;
          else               words <= words - 4'd1;
        end

        DECIDE: begin
          code <= code_next;
          bank <= bank_next;
          case (phase)
            PH_PLACE, PH_SETTLED:
              if (pass) begin
                if (phase == PH_PLACE) begin
                  phase         <= PH_THR;
                  code          <= 6'd0;
                  run0.run_len  <= 5'd0;
                  run0.best_len <= 5'd0;
                  run1.run_len  <= 5'd0;
                  run1.best_len <= 5'd0;
                  step          <= SET;
                end else begin
                  dq_index <= dq_index + 5'd1;
                  step     <= FIND;
                end
              end else if (!retry)
                retry <= 1'b1;
              else
                step <= FAILED;

            PH_THR: begin
              run0 <= tracked(run0, ok0, at);
              run1 <= tracked(run1, ok1, at);
              if (scan_over) step <= SCAN_END;
            end

            // Time scans try the other bank order where the first fails
            default:
              if (!pass && !retry)
                retry <= 1'b1;
              else begin
                retry <= 1'b0;
                run0  <= tracked(run0, pass, at);
                if (pass && run0.run_len == 5'd0) run_from_zero <= code == 6'd0;
                if (pass && run0.run_len >= run0.best_len)
                  best_from_zero <= run0.run_len == 5'd0 ? code == 6'd0 : run_from_zero;
                if (scan_over) step <= SCAN_END;
              end
          endcase
          if (again) begin
            words     <= settle;
            seen_even <= 1'b0;
            seen_odd  <= 1'b0;
            step      <= SETTLE;
          end
        end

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
              if (run0.best_len == 5'd0) step <= FAILED;
              else begin
                if (phase == PH_COARSE) begin
                  coarse_top <= run0.best_end[3:0];
                  coarse_len <= run0.best_len;
                  phase      <= PH_PLACE;
                end else
                  phase <= PH_SETTLED;
                code  <= centre0;
                bank  <= 1'b0;
                retry <= 1'b0;
                step  <= SET;
              end

            default: step <= COMMIT;
          endcase

        // Thresholds at the centres, then the next slicer or the fine search
        COMMIT:
          if (run0.best_len == 5'd0 || run1.best_len == 5'd0) step <= FAILED;
          else if (check == CHECK_HIGH) begin
            phase         <= PH_FINE;
            check         <= CHECK_ALL;
            code          <= {1'b0, fine_from};
            bank          <= 1'b0;
            retry         <= 1'b0;
            run0.run_len  <= 5'd0;
            run0.best_len <= 5'd0;
            step          <= SET;
          end else begin
            check         <= check == CHECK_MID ? CHECK_LOW : CHECK_HIGH;
            code          <= 6'd0;
            run0.run_len  <= 5'd0;
            run0.best_len <= 5'd0;
            run1.run_len  <= 5'd0;
            run1.best_len <= 5'd0;
            step          <= SET;
          end

        default: ;
      endcase

endmodule
