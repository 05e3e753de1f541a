// ----------------------------------------------------------------------------
// rospam_logic.sv    Slice logic: bring-up, training, framing and registers
// ----------------------------------------------------------------------------

module rospam_logic #(
  parameter int DQS = 16
) (
  input  logic                 clk_word,
  input  logic                 rst_n,

  input  logic [7:0]           reg_addr,
  input  logic [15:0]          reg_wdata,
  input  logic                 reg_we,
  output logic [15:0]          reg_rdata,

  input  logic                 clk250_tx,
  output logic [DQS-1:0][7:0]  tx_msb,
  output logic [DQS-1:0][7:0]  tx_lsb,

  input  logic [DQS-1:0]       clk250_rx,
  input  logic [DQS-1:0][7:0]  rx_lo,
  input  logic [DQS-1:0][7:0]  rx_mid,
  input  logic [DQS-1:0][7:0]  rx_hi,

  output logic [4:0]           zpu,
  output logic [4:0]           zpd,
  output logic [3:0]           trim1,
  output logic [3:0]           trim2,
  output logic [1:0]           ck_sel,
  output logic [1:0]           ffe,
  output logic [DQS-1:0][11:0] thr_lo,
  output logic [DQS-1:0][11:0] thr_mid,
  output logic [DQS-1:0][11:0] thr_hi,
  output logic [DQS-1:0][4:0]  dly,
  output logic [DQS-1:0]       bank_swap,

  output logic                 cal_swap,
  output logic [1:0]           cal_sel,
  input  logic                 cal_out,

  output logic                 idle,
  output logic                 cal_done,
  output logic                 trained,
  output logic                 timeout
);

  import prbs7_pkg::*;

  logic reset_n;

  reset_sync u_reset (.clk(clk_word), .rst_n(rst_n), .rst_n_sync(reset_n));

  // --------------------------------------------------------------------------
  // Registers and sequence
  // --------------------------------------------------------------------------

  logic           start, idle_request, skip_cal, skip_train;
  logic [DQS-1:0] mask, alive, framed;
  logic [3:0]     settle, cal_settle, dq_select;
  logic [1:0]     checks, ffe_max;
  logic           reg_impedance, reg_trim, reg_clocking, reg_timing, reg_thr;
  logic [1:0]     reg_slicer;
  logic [15:0]    status;
  logic [1:0]     lane_mode, tx_mode;
  logic           cal_start, train_start, seq_busy, timeout_flag;
  logic [2:0]     cause, state_code;

  logic              cal_result, cal_busy, cal_finished, cal_stuck;
  logic signed [5:0] cal_code;
  logic [3:0]        cal_trim;

  logic       train_busy, train_done, train_failed, seed, error_even, error_odd;
  logic [1:0] train_toggle;
  logic [3:0] train_dq;
  logic [1:0] check;
  logic       train_timing, train_bank, train_thr, train_ck_sel, train_ffe;
  logic [4:0] train_dly;
  logic [1:0] train_slicer, train_shared;
  logic [5:0] train_thr0, train_thr1;

  reg_file #(.DQS(DQS)) u_regs (
    .clk(clk_word), .reset_n(reset_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .status(status), .framed(framed),
    .zpu(zpu), .zpd(zpd), .trim1(trim1), .trim2(trim2), .ck_sel(ck_sel), .ffe(ffe),
    .start(start), .idle_request(idle_request), .skip_cal(skip_cal), .skip_train(skip_train),
    .mask(mask), .settle(settle), .checks(checks), .ffe_max(ffe_max),
    .cal_settle(cal_settle), .dq_select(dq_select),
    .write_impedance(reg_impedance), .write_trim(reg_trim), .write_clocking(reg_clocking),
    .write_timing(reg_timing), .write_thr(reg_thr), .thr_slicer(reg_slicer)
  );

  sequencer u_sequencer (
    .clk(clk_word), .reset_n(reset_n),
    .start(start), .idle_request(idle_request), .skip_cal(skip_cal), .skip_train(skip_train),
    .cal_done(cal_finished), .cal_timeout(cal_stuck), .cal_sel(cal_sel),
    .train_done(train_done), .train_failed(train_failed),
    .all_alive(&(alive | ~mask)), .all_framed(&(framed | ~mask)),
    .cal_start(cal_start), .train_start(train_start),
    .lane_mode(lane_mode), .tx_mode(tx_mode), .idle(idle),
    .cal_ok(cal_done), .trained(trained), .timeout(timeout_flag), .cause(cause),
    .busy(seq_busy), .state_code(state_code)
  );

  assign timeout = timeout_flag;
  assign status  = {4'd0, 1'b0, state_code, &(framed | ~mask), cause, seq_busy,
                    timeout_flag, trained, cal_done};

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------

  bit_sync #(.WIDTH(1)) u_cal_out (.clk(clk_word), .rst_n(reset_n), .d(cal_out), .q(cal_result));

  calibrator u_calibrator (
    .clk(clk_word), .reset_n(reset_n), .start(cal_start), .cal_out(cal_result),
    .settle(cal_settle), .cal_sel(cal_sel), .cal_swap(cal_swap), .code(cal_code),
    .busy(cal_busy), .done(cal_finished), .timeout(cal_stuck)
  );

  // Signed trim to the pre-driver's sign and magnitude
  assign cal_trim = cal_code > 6'sd0 ? {1'b1, cal_code[2:0]} : {1'b0, 3'(-cal_code)};

  // --------------------------------------------------------------------------
  // Training
  // --------------------------------------------------------------------------

  logic [15:0]      lane_msb [DQS], lane_lsb [DQS];
  logic [1:0][15:0] entry_lsb [DQS];
  logic [DQS-1:0]   lane_read;

  trainer #(.DQS(DQS)) u_trainer (
    .clk(clk_word), .reset_n(reset_n), .start(train_start), .mask(mask),
    .settle(settle), .checks(checks), .ffe_max(ffe_max),
    .error_even(error_even), .error_odd(error_odd),
    .dq(train_dq), .seed(seed), .check(check),
    .write_timing(train_timing), .dly_value(train_dly), .bank_value(train_bank),
    .write_thr(train_thr), .thr_slicer(train_slicer),
    .thr_value0(train_thr0), .thr_value1(train_thr1),
    .write_ck_sel(train_ck_sel), .write_ffe(train_ffe), .shared_value(train_shared),
    .toggle(train_toggle), .busy(train_busy), .done(train_done), .failed(train_failed)
  );

  // The probed DQ's word through trees of two-way selects, one level a bit of its
  // index: its aligned MSBs, and its LSBs from both FIFO entries with the DQ's read
  // pointer choosing last. The trees take their own copy of the index, a word clock
  // later. Left on the trainer's register, the index decode is shared with the code
  // registers' write enables and the selection costs about 250 cells more.
  logic [3:0]  probe_dq;
  logic [47:0] pairs [8], quads [4], octets [2], probed_trees;
  logic [15:0] probed_msb, probed_lsb;
  logic [7:0]  read_pairs;
  logic [3:0]  read_quads;
  logic [1:0]  read_octets;

  always_ff @(posedge clk_word) probe_dq <= train_dq;

  for (genvar n = 0; n < 8; n++) begin : g_pairs
    assign pairs[n] = probe_dq[0] ? {entry_lsb[2*n+1][1], entry_lsb[2*n+1][0], lane_msb[2*n+1]}
                                  : {entry_lsb[2*n][1],   entry_lsb[2*n][0],   lane_msb[2*n]};
    assign read_pairs[n] = probe_dq[0] ? lane_read[2*n+1] : lane_read[2*n];
  end

  for (genvar n = 0; n < 4; n++) begin : g_quads
    assign quads[n]      = probe_dq[1] ? pairs[2*n+1]      : pairs[2*n];
    assign read_quads[n] = probe_dq[1] ? read_pairs[2*n+1] : read_pairs[2*n];
  end

  for (genvar n = 0; n < 2; n++) begin : g_octets
    assign octets[n]      = probe_dq[2] ? quads[2*n+1]      : quads[2*n];
    assign read_octets[n] = probe_dq[2] ? read_quads[2*n+1] : read_quads[2*n];
  end

  assign probed_trees = probe_dq[3] ? octets[1] : octets[0];
  assign probed_msb   = probed_trees[15:0];
  assign probed_lsb   = (probe_dq[3] ? read_octets[1] : read_octets[0]) ? probed_trees[47:32]
                                                                       : probed_trees[31:16];

  prbs7_check u_check (
    .clk(clk_word), .reset_n(reset_n),
    .word_msb(probed_msb), .word_lsb(probed_lsb),
    .seed(seed), .check(check), .error_even(error_even), .error_odd(error_odd)
  );

  // --------------------------------------------------------------------------
  // Codes: calibration and training own them while they run, registers otherwise
  // --------------------------------------------------------------------------

  logic regs_free;

  assign regs_free = !seq_busy;

  code_bank #(.DQS(DQS)) u_codes (
    .clk(clk_word), .reset_n(reset_n),
    .write_zpu  (cal_busy ? cal_sel == 2'd0 : regs_free && reg_impedance),
    .write_zpd  (cal_busy ? cal_sel == 2'd1 : regs_free && reg_impedance),
    .write_trim1(cal_busy ? cal_sel == 2'd2 : regs_free && reg_trim),
    .write_trim2(cal_busy ? cal_sel == 2'd3 : regs_free && reg_trim),
    .zpu_value  (cal_busy ? cal_code[4:0] : reg_wdata[4:0]),
    .zpd_value  (cal_busy ? cal_code[4:0] : reg_wdata[9:5]),
    .trim1_value(cal_busy ? cal_trim      : reg_wdata[3:0]),
    .trim2_value(cal_busy ? cal_trim      : reg_wdata[7:4]),
    .write_ck_sel(train_busy ? train_ck_sel : regs_free && reg_clocking),
    .write_ffe   (train_busy ? train_ffe    : regs_free && reg_clocking),
    .ck_sel_value(train_busy ? train_shared : reg_wdata[1:0]),
    .ffe_value   (train_busy ? train_shared : reg_wdata[3:2]),
    .dq          (train_busy ? train_dq     : dq_select),
    .write_timing(train_busy ? train_timing : regs_free && reg_timing),
    .dly_value   (train_busy ? train_dly    : reg_wdata[4:0]),
    .bank_value  (train_busy ? train_bank   : reg_wdata[5]),
    .write_thr   (train_busy ? train_thr    : regs_free && reg_thr),
    .thr_slicer  (train_busy ? train_slicer : reg_slicer),
    .thr_value0  (train_busy ? train_thr0   : reg_wdata[5:0]),
    .thr_value1  (train_busy ? train_thr1   : reg_wdata[11:6]),
    .zpu(zpu), .zpd(zpd), .trim1(trim1), .trim2(trim2), .ck_sel(ck_sel), .ffe(ffe),
    .dly(dly), .bank_swap(bank_swap), .thr_lo(thr_lo), .thr_mid(thr_mid), .thr_hi(thr_hi)
  );

  // --------------------------------------------------------------------------
  // Serial side
  // --------------------------------------------------------------------------

  prbs7_tx #(.DQS(DQS)) u_tx (
    .clk250_tx(clk250_tx), .rst_n(rst_n), .mode(tx_mode), .toggle(train_toggle),
    .tx_msb(tx_msb), .tx_lsb(tx_lsb)
  );

  for (genvar d = 0; d < DQS; d++) begin : g_lane
    rx_lane u_lane (
      .clk_word(clk_word), .reset_n(reset_n), .rst_n(rst_n),
      .clk250_rx(clk250_rx[d]), .rx_lo(rx_lo[d]), .rx_mid(rx_mid[d]), .rx_hi(rx_hi[d]),
      .bank_swap(bank_swap[d]), .lane_mode(lane_mode),
      .word_msb(lane_msb[d]), .word_lsb(lane_lsb[d]), .entry_lsb(entry_lsb[d]),
      .read(lane_read[d]), .alive(alive[d]), .framed(framed[d])
    );
  end

endmodule
