// ----------------------------------------------------------------------------
// prbs7_check.sv    Training checker locked to one DQ's PRBS7
// ----------------------------------------------------------------------------

module prbs7_check (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [15:0] word_msb,
  input  logic [15:0] word_lsb,
  input  logic        seed,
  input  logic [1:0]  check,
  output logic        error_even,
  output logic        error_odd
);

  import prbs7_pkg::*;

  // The MSBs of a Gray-coded PRBS7 are themselves a PRBS7, and each symbol's LSB
  // is the MSB 64 symbols later, so seven received MSBs predict both bits.
  logic [6:0]  state;
  logic [15:0] expect_msb, expect_lsb, wrong_msb, wrong_lsb, wrong;

  for (genvar i = 0; i < 16; i++) begin : g_expect
    assign expect_msb[i] = ^(state & MASKS[7*i +: 7]);
    assign expect_lsb[i] = ^(state & MASKS[7*(i+64) +: 7]);
  end

  assign wrong_msb = word_msb ^ expect_msb;
  assign wrong_lsb = word_lsb ^ expect_lsb;

  // Low slicer errors show on levels 0 and 1, where the high slicer reads 0; high
  // slicer errors on levels 2 and 3, where the low slicer reads 1.
  always_comb
    case (check)
      CHECK_MID:  wrong = wrong_msb;
      CHECK_LOW:  wrong = wrong_lsb & ~expect_msb;
      CHECK_HIGH: wrong = wrong_lsb & expect_msb;
      default:    wrong = wrong_msb | wrong_lsb;
    endcase

  // An all-zero state repeats for ever, so a lane stuck at level 0 would pass; it
  // counts as an error in both parities instead.
  assign error_even = |(wrong & 16'h5555) || state == 7'd0;
  assign error_odd  = |(wrong & 16'hAAAA) || state == 7'd0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) state <= 7'h7F;
    else          state <= seed ? word_msb[15:9] : expect_msb[15:9];

endmodule
