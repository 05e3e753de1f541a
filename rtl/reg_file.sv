// ----------------------------------------------------------------------------
// reg_file.sv    Control, status and code registers
// ----------------------------------------------------------------------------

module reg_file #(
  parameter int DQS = 16
) (
  input  logic           clk,
  input  logic           reset_n,
  input  logic [7:0]     reg_addr,
  input  logic [15:0]    reg_wdata,
  input  logic           reg_we,
  output logic [15:0]    reg_rdata,

  // Status
  input  logic [15:0]    status,
  input  logic [DQS-1:0] framed,

  // Shared codes read back
  input  logic [4:0]     zpu,
  input  logic [4:0]     zpd,
  input  logic [3:0]     trim1,
  input  logic [3:0]     trim2,
  input  logic [1:0]     ck_sel,
  input  logic [1:0]     ffe,

  // Control
  output logic           start,
  output logic           idle_request,
  output logic           skip_cal,
  output logic           skip_train,
  output logic [DQS-1:0] mask,
  output logic [3:0]     settle,
  output logic [1:0]     checks,
  output logic [1:0]     ffe_max,
  output logic [3:0]     cal_settle,
  output logic [3:0]     dq_select,

  // Code writes
  output logic           write_impedance,
  output logic           write_trim,
  output logic           write_clocking,
  output logic           write_timing,
  output logic           write_thr,
  output logic [1:0]     thr_slicer
);

  import prbs7_pkg::*;

  // Register map
  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] STATUS       = 8'h01;
  localparam logic [7:0] DQ_MASK      = 8'h02;
  localparam logic [7:0] FRAMED       = 8'h03;
  localparam logic [7:0] TRAIN_CONFIG = 8'h04;
  localparam logic [7:0] IMPEDANCE    = 8'h05;
  localparam logic [7:0] TRIM         = 8'h06;
  localparam logic [7:0] CLOCKING     = 8'h07;
  localparam logic [7:0] DQ_SELECT    = 8'h08;
  localparam logic [7:0] DQ_TIMING    = 8'h09;
  localparam logic [7:0] DQ_THR_LOW   = 8'h0A;
  localparam logic [7:0] DQ_THR_MID   = 8'h0B;
  localparam logic [7:0] DQ_THR_HIGH  = 8'h0C;

  assign write_impedance = reg_we && reg_addr == IMPEDANCE;
  assign write_trim      = reg_we && reg_addr == TRIM;
  assign write_clocking  = reg_we && reg_addr == CLOCKING;
  assign write_timing    = reg_we && reg_addr == DQ_TIMING;
  assign write_thr       = reg_we && (reg_addr == DQ_THR_LOW || reg_addr == DQ_THR_MID ||
                                      reg_addr == DQ_THR_HIGH);
  assign thr_slicer      = reg_addr == DQ_THR_LOW ? SLICER_LOW :
                           reg_addr == DQ_THR_MID ? SLICER_MID : SLICER_HIGH;

  // Start one word clock after its write, so the skip bits written with it apply
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start <= 1'b0;
    else          start <= reg_we && reg_addr == CONTROL && reg_wdata[0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      idle_request <= 1'b0;
      skip_cal     <= 1'b0;
      skip_train   <= 1'b0;
      mask         <= '1;
      settle       <= 4'd8;
      checks       <= 2'd1;
      ffe_max      <= 2'd0;
      cal_settle   <= 4'd4;
      dq_select    <= 4'd0;
    end else if (reg_we)
      case (reg_addr)
        CONTROL:      {skip_train, skip_cal, idle_request} <= reg_wdata[3:1];
        DQ_MASK:      mask <= reg_wdata[DQS-1:0];
        TRAIN_CONFIG: {cal_settle, ffe_max, checks, settle} <= reg_wdata[11:0];
        DQ_SELECT:    dq_select <= reg_wdata[3:0];
        default: ;
      endcase

  // Per-DQ codes are written through DQ_SELECT and read on the code ports, so the
  // sixteen copies need no read-back multiplexer.
  always_comb
    case (reg_addr)
      CONTROL:      reg_rdata = {12'd0, skip_train, skip_cal, idle_request, 1'b0};
      STATUS:       reg_rdata = status;
      DQ_MASK:      reg_rdata = 16'(mask);
      FRAMED:       reg_rdata = 16'(framed);
      TRAIN_CONFIG: reg_rdata = {4'd0, cal_settle, ffe_max, checks, settle};
      IMPEDANCE:    reg_rdata = {6'd0, zpd, zpu};
      TRIM:         reg_rdata = {8'd0, trim2, trim1};
      CLOCKING:     reg_rdata = {12'd0, ffe, ck_sel};
      DQ_SELECT:    reg_rdata = {12'd0, dq_select};
      default:      reg_rdata = 16'd0;
    endcase

endmodule
