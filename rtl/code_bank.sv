// ----------------------------------------------------------------------------
// code_bank.sv    Calibration, timing and threshold code registers
// ----------------------------------------------------------------------------

module code_bank #(
  parameter int DQS = 16
) (
  input  logic                 clk,
  input  logic                 reset_n,

  // Impedance and trims
  input  logic                 write_zpu,
  input  logic                 write_zpd,
  input  logic                 write_trim1,
  input  logic                 write_trim2,
  input  logic [4:0]           zpu_value,
  input  logic [4:0]           zpd_value,
  input  logic [3:0]           trim1_value,
  input  logic [3:0]           trim2_value,

  // Shared clocking
  input  logic                 write_ck_sel,
  input  logic                 write_ffe,
  input  logic [1:0]           ck_sel_value,
  input  logic [1:0]           ffe_value,

  // Per DQ
  input  logic [3:0]           dq,
  input  logic                 write_timing,
  input  logic [4:0]           dly_value,
  input  logic                 bank_value,
  input  logic                 write_thr,
  input  logic [1:0]           thr_slicer,
  input  logic [5:0]           thr_value0,
  input  logic [5:0]           thr_value1,

  output logic [4:0]           zpu,
  output logic [4:0]           zpd,
  output logic [3:0]           trim1,
  output logic [3:0]           trim2,
  output logic [1:0]           ck_sel,
  output logic [1:0]           ffe,
  output logic [DQS-1:0][4:0]  dly,
  output logic [DQS-1:0]       bank_swap,
  output logic [DQS-1:0][11:0] thr_lo,
  output logic [DQS-1:0][11:0] thr_mid,
  output logic [DQS-1:0][11:0] thr_hi
);

  import prbs7_pkg::*;

  localparam logic [4:0]  DLY_RESET = 5'd16;
  localparam logic [11:0] THR_RESET = {6'd32, 6'd32};

  // Shared codes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      zpu    <= 5'd16;
      zpd    <= 5'd16;
      trim1  <= 4'd0;
      trim2  <= 4'd0;
      ck_sel <= 2'd0;
      ffe    <= 2'd0;
    end else begin
      if (write_zpu)    zpu    <= zpu_value;
      if (write_zpd)    zpd    <= zpd_value;
      if (write_trim1)  trim1  <= trim1_value;
      if (write_trim2)  trim2  <= trim2_value;
      if (write_ck_sel) ck_sel <= ck_sel_value;
      if (write_ffe)    ffe    <= ffe_value;
    end

  // Per-DQ codes load their reset values through the write enables, so the sixteen
  // copies share one data bus and need no reset flops. reset_n stays low for two word
  // clocks after rst_n rises, so the load does not need the clock while rst_n is low.
  logic [4:0]     dly_bus;
  logic           bank_bus;
  logic [11:0]    thr_bus;
  logic [DQS-1:0] chosen;

  assign dly_bus  = !reset_n ? DLY_RESET : dly_value;
  assign bank_bus = !reset_n ? 1'b0      : bank_value;
  assign thr_bus  = !reset_n ? THR_RESET : {thr_value1, thr_value0};

  always_comb
    for (int d = 0; d < DQS; d++) chosen[d] = !reset_n || dq == 4'(d);

  for (genvar d = 0; d < DQS; d++) begin : g_dq
    always_ff @(posedge clk)
      if (chosen[d]) begin
        if (!reset_n || write_timing) begin
          dly[d]       <= dly_bus;
          bank_swap[d] <= bank_bus;
        end
        if (!reset_n || write_thr && thr_slicer == SLICER_LOW)  thr_lo[d]  <= thr_bus;
        if (!reset_n || write_thr && thr_slicer == SLICER_MID)  thr_mid[d] <= thr_bus;
        if (!reset_n || write_thr && thr_slicer == SLICER_HIGH) thr_hi[d]  <= thr_bus;
      end
  end

endmodule
