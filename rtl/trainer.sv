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
  output logic [1:0]     toggle,
  output logic           busy,
  output logic           done,
  output logic           failed
);

  import prbs7_pkg::*;

  // A threshold scan stops once both banks have passed at least this many steps in a
  // row and fail again; a shorter run can be a few lucky words at an eye's edge.
  localparam logic [4:0] MIN_WINDOW = 5'd4;

  // The fine search scans all six slicers with their thresholds this many codes above
  // and then below their centres, and takes the middle of both windows together. An
  // eye counts as open wherever some threshold still parts its levels, and an edge
  // reaches furthest at a threshold off the centre where the eye's crossing sits high
  // or low; the overlap of both windows cut those edges and put the point late.
  localparam logic [5:0] THR_INSET = 6'd4;

  // Words checked a probe of the threshold and fine scans, less one. With a few words
  // the patterns that shut the eye at its edges can go unseen; with one word a probe
  // the thresholds came out up to four codes off.
  localparam logic [3:0] SEARCH_WORDS = 4'd15;

  // Codes the fine scans reach beyond each end of the coarse window, whose mid slicers
  // sat at their nominal thresholds and may have shut before the trained ones do
  localparam logic [5:0] FINE_REACH = 6'd4;

  typedef enum logic [2:0] {
    PH_CKSEL, PH_FFE, PH_COARSE, PH_PLACE, PH_THR, PH_FINE, PH_SETTLED
  } phase_t;

  typedef enum logic [3:0] {
    IDLE, OUTER, FIND, SET, SETTLE, SEED, CHECK, DECIDE, SCAN_END, COMMIT,
    OUTER_END, FIX, INSET, RESTORE, FINISHED, FAILED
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

  // Each slicer's centres, kept for the fine search, which moves the thresholds and
  // puts them back; and the window of both fine scans with the side of its middle
  logic [11:0] kept_mid, kept_low, kept_high, kept;
  logic [5:0]  inset0, inset1;
  logic        below_centre, later;
  logic [4:0]  window_low, window_high, run_start, scan_first, scan_last;
  logic [4:0]  outer_low, inner_low, outer_high, inner_high;
  logic [5:0]  window_sum;
  logic        apart, later_next;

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

  // A centre moved by the inset, held at the ends of the code range
  function automatic logic [5:0] inset(input logic [5:0] centre, input logic down);
    logic [6:0] moved;
    moved = down ? {1'b0, centre} - {1'b0, THR_INSET} : {1'b0, centre} + {1'b0, THR_INSET};
    return moved[6] ? (down ? 6'd0 : 6'd63) : moved[5:0];
  endfunction

  logic       pass, ok0, ok1, closed, decided, seeded, wide, scan_over, again, bank_next;
  logic [5:0] code_next;
  logic [1:0] limit;
  logic [4:0] score, lowest;
  logic [4:0] fine_from, fine_to, coarse_first;
  logic [6:0] fine_low, fine_high;

  // Bank 0's decisions take the even places of the word in either bank order
  assign pass    = !(seen_even || seen_odd);
  assign ok0     = !seen_even;
  assign ok1     = !seen_odd;
  assign closed  = run0.best_len >= MIN_WINDOW && !ok0 && run1.best_len >= MIN_WINDOW && !ok1;
  assign decided = phase == PH_THR ? (seen_even || error_even) && (seen_odd || error_odd)
                                   : seen_even || error_even || seen_odd || error_odd;
  assign seeded  = phase != PH_THR;
  assign limit   = phase == PH_CKSEL ? 2'd3 : ffe_max;
  assign wide    = phase != PH_FINE;
  assign at      = wide ? code[5:1] : code[4:0];
  assign centre0 = centred(run0, wide);
  assign centre1 = centred(run1, wide);

  assign scan_over = phase == PH_THR  ? code == 6'd62 || closed :
                     phase == PH_FINE ? code[4:0] == scan_last : code[4:0] == 5'd30;

  // A window cut by either end of the delay line counts half, since the eye's centre
  // may lie beyond it
  assign score  = best_from_zero || run0.best_end[3:0] == 4'hF ? run0.best_len >> 1
                                                                : run0.best_len;
  assign lowest = score < min_score ? score : min_score;

  // Fine search: the thresholds of the scanned slicer, and the window shared so far
  assign kept        = check == CHECK_LOW ? kept_low : check == CHECK_HIGH ? kept_high : kept_mid;
  assign inset0      = inset(kept[5:0], below_centre);
  assign inset1      = inset(kept[11:6], below_centre);
  assign run_start   = run0.best_end - run0.best_len + 5'd1;
  assign window_sum  = {1'b0, window_low} + {1'b0, window_high} + {5'd0, later};

  // Both windows together. Of two middle codes the trained point takes the one on the
  // side of the windows' mean middle, which lies after the joined window's middle
  // where the first edges differ more between the scans than the last ones. Where
  // they differ equally it takes the earlier code, since the model's eye at 1e-12 shuts
  // its late side under crosstalk that the probes still show only in part.
  assign outer_low  = run_start < window_low ? run_start : window_low;
  assign inner_low  = run_start < window_low ? window_low : run_start;
  assign outer_high = run0.best_end > window_high ? run0.best_end : window_high;
  assign inner_high = run0.best_end > window_high ? window_high : run0.best_end;
  assign apart      = run_start > window_high || run0.best_end < window_low;
  assign later_next = inner_low - outer_low > outer_high - inner_high;

  // The fine scans run by ones over the coarse window and its reach, within the line
  assign coarse_first = {1'b0, coarse_top} - coarse_len + 5'd1;
  assign fine_low     = {1'b0, coarse_first[3:0], 1'b0} - {1'b0, FINE_REACH};
  assign fine_high    = {2'b00, coarse_top, 1'b0} + {1'b0, FINE_REACH};
  assign fine_from    = fine_low[6] ? 5'd0 : fine_low[4:0];
  assign fine_to      = fine_high[5] ? 5'd31 : fine_high[4:0];
  assign scan_first   = fine_from;
  assign scan_last    = fine_to;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign dq           = dq_index[3:0];
  assign seed         = step == SEED;
  assign write_timing = (step == SET || again) && phase != PH_THR;
  assign dly_value    = code_next[4:0];
  assign bank_value   = bank_next;
  assign write_thr    = ((step == SET || again) && phase == PH_THR) || step == COMMIT || step == INSET
                        || step == RESTORE;
  assign thr_value0   = step == COMMIT ? centre0 : step == INSET ? inset0 : step == RESTORE ? kept[5:0]
                                                                                              : code_next;
  assign thr_value1   = step == COMMIT ? centre1 : step == INSET ? inset1 : step == RESTORE ? kept[11:6]
                                                                                              : code_next;
  assign write_ck_sel = phase == PH_CKSEL && (step == OUTER || step == FIX);
  assign write_ffe    = phase == PH_FFE   && (step == OUTER || step == FIX);
  assign shared_value = step == FIX ? best_outer : outer;

  // Through the fine scans the DQs of the other parity, the probed DQ's neighbours,
  // swing fully every symbol. The training PRBS holds each neighbour at one fixed
  // offset from the probed DQ, so its crosstalk keeps the same few patterns and the
  // eye's edges would be found under far less of it than the byte's data can bring.
  assign toggle       = phase == PH_FINE ? {!dq_index[0], dq_index[0]} : 2'b00;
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

        // Every DQ of a value that gets this far scored above the best (an FFE weight:
        // at least as high), so the value becomes the best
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
            words <= phase == PH_THR || phase == PH_FINE ? SEARCH_WORDS : {2'b00, checks};
            if (seeded) step <= SEED;
            else        step <= CHECK;
          end

        SEED: step <= CHECK;

        // A probe ends at its first error, or in a threshold scan once both banks
        // have one, since more words cannot change its result
        CHECK: begin
          seen_even <= seen_even || error_even;
          seen_odd  <= seen_odd  || error_odd;
          if (words == 4'd0 || decided) step <= DECIDE;
          else                          words <= words - 4'd1;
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
              // A window's middle that fails its probe in both bank orders gives way to the
              // next code that passes
              else if (phase == PH_SETTLED && code[4:0] != window_high) begin
                code  <= code + 6'd1;
                retry <= 1'b0;
                step  <= SET;
              end else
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
            // A value whose worst DQ so far is no better than the best is dropped early.
            // An FFE weight that ties the best replaces it: the few-word window hardly
            // widens past a small weight, while over the package trace's loss a larger
            // one still opens the eye at low error rates, until it overshoots and the
            // window narrows.
            PH_CKSEL, PH_FFE: begin
              min_score <= lowest;
              dq_index  <= dq_index + 5'd1;
              if (outer != 2'd0 && (lowest < best_score || phase == PH_CKSEL && lowest == best_score))
                step <= OUTER_END;
              else
                step <= FIND;
            end

            PH_COARSE:
              if (run0.best_len == 5'd0) step <= FAILED;
              else begin
                coarse_top <= run0.best_end[3:0];
                coarse_len <= run0.best_len;
                phase      <= PH_PLACE;
                code       <= centre0;
                bank       <= 1'b0;
                retry      <= 1'b0;
                step       <= SET;
              end

            // The first fine scan's longest run becomes the window, and the second's
            // joins it. The thresholds then move below their centres for the second
            // scan, and after it go back. A scan with no error-free code, or a second
            // run apart from the first, empties the window, and the search fails once
            // the thresholds are back.
            PH_FINE: begin
              check <= CHECK_MID;
              if (run0.best_len == 5'd0 || below_centre && apart) begin
                window_low   <= 5'd31;
                window_high  <= 5'd0;
                below_centre <= 1'b0;
                step         <= RESTORE;
              end else if (below_centre) begin
                window_low   <= outer_low;
                window_high  <= outer_high;
                later        <= later_next;
                below_centre <= 1'b0;
                step         <= RESTORE;
              end else begin
                window_low   <= run_start;
                window_high  <= run0.best_end;
                below_centre <= 1'b1;
                step         <= INSET;
              end
            end

            default: step <= COMMIT;
          endcase

        // Thresholds at the centres, then the next slicer or the fine search
        COMMIT:
          if (run0.best_len == 5'd0 || run1.best_len == 5'd0) step <= FAILED;
          else if (check == CHECK_HIGH) begin
            kept_high    <= {centre1, centre0};
            phase        <= PH_FINE;
            check        <= CHECK_MID;
            below_centre <= 1'b0;
            step         <= INSET;
          end else begin
            if (check == CHECK_MID) kept_mid <= {centre1, centre0};
            else                    kept_low <= {centre1, centre0};
            check         <= check == CHECK_MID ? CHECK_LOW : CHECK_HIGH;
            code          <= 6'd0;
            run0.run_len  <= 5'd0;
            run0.best_len <= 5'd0;
            run1.run_len  <= 5'd0;
            run1.best_len <= 5'd0;
            step          <= SET;
          end

        // Fine scans: the three slicers' thresholds moved one a word clock, then all six
        // slicers checked over the coarse window and its reach
        INSET: begin
          check <= check + 2'd1;
          if (check == CHECK_HIGH) begin
            code          <= {1'b0, scan_first};
            retry         <= 1'b0;
            run0.run_len  <= 5'd0;
            run0.best_len <= 5'd0;
            step          <= SET;
          end
        end

        // Thresholds back at their centres, then all six slicers at the middle of the
        // window
        RESTORE: begin
          check <= check + 2'd1;
          if (check == CHECK_HIGH && window_low > window_high) step <= FAILED;
          else if (check == CHECK_HIGH) begin
            phase <= PH_SETTLED;
            code  <= {1'b0, window_sum[5:1]};
            bank  <= 1'b0;
            retry <= 1'b0;
            step  <= SET;
          end
        end

        default: ;
      endcase

endmodule
