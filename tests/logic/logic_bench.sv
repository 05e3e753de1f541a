// ----------------------------------------------------------------------------
// logic_bench.sv    Clocks and receive words around the logic for cocotb
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_bench;

  localparam int DQS       = 16;
  localparam int WORD_PS   = 8000;
  localparam int RX_PS     = 4000;
  localparam int LATENCY   = 6;       // receive clocks from a word's group index to its edge
  localparam int SLOTS     = 16;      // receive words held for each DQ
  localparam int SETTLE_PS = 200;     // deser4 output after its clock edge
  localparam int RUNT_PS   = 150;

  // --------------------------------------------------------------------------
  // The logic
  // --------------------------------------------------------------------------

  logic                 clk_word  = 1'b0;
  logic                 clk250_tx = 1'b1;
  logic                 rst_n     = 1'b1;
  logic [7:0]           reg_addr  = '0;
  logic [15:0]          reg_wdata = '0;
  logic                 reg_we    = 1'b0;
  logic [15:0]          reg_rdata;
  logic [DQS-1:0][7:0]  tx_msb, tx_lsb;
  logic [DQS-1:0]       clk250_rx = '0;
  logic [DQS-1:0][7:0]  rx_lo = '0, rx_mid = '0, rx_hi = '0;
  logic [4:0]           zpu, zpd;
  logic [3:0]           trim1, trim2;
  logic [1:0]           ck_sel, ffe, cal_sel;
  logic [DQS-1:0][11:0] thr_lo, thr_mid, thr_hi;
  logic [DQS-1:0][4:0]  dly;
  logic [DQS-1:0]       bank_swap;
  logic                 cal_swap, idle, cal_done, trained, timeout;
  logic                 cal_out = 1'b0;

  rospam_logic u_logic (
    .clk_word(clk_word), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .clk250_tx(clk250_tx), .tx_msb(tx_msb), .tx_lsb(tx_lsb),
    .clk250_rx(clk250_rx), .rx_lo(rx_lo), .rx_mid(rx_mid), .rx_hi(rx_hi),
    .zpu(zpu), .zpd(zpd), .trim1(trim1), .trim2(trim2), .ck_sel(ck_sel), .ffe(ffe),
    .thr_lo(thr_lo), .thr_mid(thr_mid), .thr_hi(thr_hi), .dly(dly), .bank_swap(bank_swap),
    .cal_swap(cal_swap), .cal_sel(cal_sel), .cal_out(cal_out),
    .idle(idle), .cal_done(cal_done), .trained(trained), .timeout(timeout)
  );

  // Word clock rises at 4 ns + 8 ns k; clk250_tx rises with it and 4 ns later
  always #(WORD_PS / 2) clk_word  = !clk_word;
  always #(RX_PS / 2)   clk250_tx = !clk250_tx;

  // --------------------------------------------------------------------------
  // What the front end reads once a word clock
  // --------------------------------------------------------------------------

  // The last two TX words, taken half a cycle after each clk250_tx edge; [1] is older
  logic [1:0][DQS-1:0][15:0] tx_seen = '0;

  for (genvar d = 0; d < DQS; d++) begin : g_tx
    always @(negedge clk250_tx) begin
      tx_seen[1][d] <= tx_seen[0][d];
      tx_seen[0][d] <= {tx_lsb[d], tx_msb[d]};
    end
  end

  // Codes in one vector
  logic [DQS*42+26-1:0] codes_seen;

  assign codes_seen = {thr_hi, thr_mid, thr_lo, dly, bank_swap,
                       idle, cal_swap, cal_sel, trim2, trim1, zpd, zpu, ffe, ck_sel};

  // Each DQ's aligned word and framing, for the wake and error checks
  logic [DQS-1:0][15:0] lanes_msb, lanes_lsb;
  logic [DQS-1:0]       lanes_framed;

  // Sequencer state, trainer busy and the DQ it probes
  logic [7:0] training;

  assign training     = {u_logic.u_sequencer.state, u_logic.u_trainer.busy, u_logic.u_trainer.dq};
  for (genvar d = 0; d < DQS; d++) begin : g_lanes
    assign lanes_msb[d] = u_logic.lane_msb[d];
    assign lanes_lsb[d] = u_logic.lane_lsb[d];
  end
  assign lanes_framed = u_logic.framed;

  // --------------------------------------------------------------------------
  // Receive words: cocotb writes two groups a DQ with their first index and a toggle
  // --------------------------------------------------------------------------

  logic [DQS*2*24-1:0]       feed_data   = '0;   // [d][k] at bit (2 d + k) 24
  int                        feed_first  = 0;
  logic                      feed_toggle = 1'b0;
  logic [23:0]               ring [DQS][SLOTS];
  int                        tag  [DQS][SLOTS];
  int                        feed_late   = 0;

  initial
    for (int d = 0; d < DQS; d++)
      for (int s = 0; s < SLOTS; s++) begin
        ring[d][s] = '0;
        tag[d][s]  = -1;
      end

  for (genvar d = 0; d < DQS; d++) begin : g_feed
    always @(feed_toggle) begin
      ring[d][feed_first % SLOTS]       = feed_data[2*d*24 +: 24];
      ring[d][(feed_first + 1) % SLOTS] = feed_data[(2*d + 1)*24 +: 24];
      tag[d][feed_first % SLOTS]        = feed_first;
      tag[d][(feed_first + 1) % SLOTS]  = feed_first + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Receive clocks: each DQ's phase, run enable and a runt at its next start
  // --------------------------------------------------------------------------

  logic [DQS-1:0][31:0] rx_phase = '0;
  logic [DQS-1:0]       rx_run   = '0;
  logic [DQS-1:0]       rx_runt  = '0;
  logic [DQS-1:0]       rx_watch = '0;     // DQs whose words must have been fed

  function automatic longint floor_div(input longint a, input longint b);
    return a >= 0 ? a / b : -((-a + b - 1) / b);
  endfunction

  // Edges fall on rx_phase + 4 ns k. The index k, less LATENCY, is the group shown.
  for (genvar d = 0; d < DQS; d++) begin : g_rx
    initial begin : clock
      longint phase, edge_at, index, group;
      int     slot;
      logic   stopped;
      stopped = 1'b1;
      forever begin
        if (!rx_run[d]) begin
          stopped = 1'b1;
          wait (rx_run[d]);
        end
        if (stopped || phase != longint'($signed(rx_phase[d]))) begin
          phase = longint'($signed(rx_phase[d]));
          index = floor_div($time - phase, RX_PS) + 1;
        end else
          index = index + 1;
        edge_at = phase + index * RX_PS;
        if (stopped && rx_runt[d] && edge_at - $time > 1000) begin
          #(edge_at - $time - 1000);
          clk250_rx[d] = 1'b1;
          #(RUNT_PS) clk250_rx[d] = 1'b0;
        end
        stopped = 1'b0;
        #(edge_at - $time);
        clk250_rx[d] = 1'b1;
        group = index - LATENCY;
        slot  = int'(group & (SLOTS - 1));
        if (rx_watch[d] && tag[d][slot] != group) feed_late = feed_late + 1;
        {rx_hi[d], rx_mid[d], rx_lo[d]} <= #(SETTLE_PS) ring[d][slot];
        #(RX_PS / 2) clk250_rx[d] = 1'b0;
      end
    end
  end

endmodule
