// ----------------------------------------------------------------------------
// prbs7_tx.sv    PRBS7 generator and marker words toward ser2
// ----------------------------------------------------------------------------

module prbs7_tx #(
  parameter int DQS = 16
) (
  input  logic                clk250_tx,
  input  logic                rst_n,
  input  logic [1:0]          mode,
  input  logic [1:0]          toggle,
  output logic [DQS-1:0][7:0] tx_msb,
  output logic [DQS-1:0][7:0] tx_lsb
);

  import prbs7_pkg::*;

  // Marker word: symbol 0 at level 3 (msb 1, lsb 0), the other fifteen at level 0
  localparam logic [15:0] MARKER_HEAD = 16'h0001;

  // Levels 3 and 0 in turn, the steepest full swings a DQ can send
  localparam logic [15:0] TOGGLE_WORD = 16'h1111;

  logic             reset_n;
  logic [1:0]       mode_sync, toggle_sync;
  logic             second;
  logic [1:0]       mode_now, mode_next;
  logic             restart;
  logic [15:0]      bits, fresh;
  logic [6:0]       state;
  logic [4:0]       history;
  logic [20:0]      run;
  logic [1:0][15:0] variant, word;

  reset_sync u_reset (.clk(clk250_tx), .rst_n(rst_n), .rst_n_sync(reset_n));
  bit_sync #(.WIDTH(2)) u_mode (.clk(clk250_tx), .rst_n(reset_n), .d(mode), .q(mode_sync));
  bit_sync #(.WIDTH(2)) u_toggle (.clk(clk250_tx), .rst_n(reset_n), .d(toggle), .q(toggle_sync));

  // Mode changes only between the two halves of a word
  assign mode_next = second ? mode_now : mode_sync;
  assign restart   = !second && mode_sync == MODE_PRBS && mode_now != MODE_PRBS;

  // Sixteen bits a cycle; a restart continues from state 0x7F
  assign state   = restart ? 7'h7F  : bits[15:9];
  assign history = restart ? 5'h1F  : bits[15:11];

  for (genvar i = 0; i < 16; i++) begin : g_fresh
    assign fresh[i] = ^(state & MASKS[7*i +: 7]);
  end

  // Odd DQs carry the sequence 49 bits on, so no DQ is its neighbour's copy and every
  // one still checks as PRBS7.
  assign run = {fresh, history};

  assign variant[0] = run[20:5];
  assign variant[1] = run[20:5] ^ run[15:0];

  always_ff @(posedge clk250_tx or negedge reset_n)
    if (!reset_n) begin
      second   <= 1'b0;
      mode_now <= MODE_PRBS;
      bits     <= '1;
      word     <= '0;
    end else begin
      second   <= !second;
      mode_now <= mode_next;
      bits     <= fresh;
      for (int v = 0; v < 2; v++)
        case (mode_next)
          MODE_PRBS:   word[v] <= toggle_sync[v] ? TOGGLE_WORD : variant[v];
          MODE_MARKER: word[v] <= second ? 16'h0000 : MARKER_HEAD;
          default:     word[v] <= 16'h0000;
        endcase
    end

  // Symbol i of the serial word: msb is bit 2i, lsb bit 2i + 1
  logic [1:0][7:0] msb, lsb;

  for (genvar v = 0; v < 2; v++) begin : g_variant
    for (genvar i = 0; i < 8; i++) begin : g_symbol
      assign msb[v][i] = word[v][2*i];
      assign lsb[v][i] = word[v][2*i+1];
    end
  end

  for (genvar d = 0; d < DQS; d++) begin : g_dq
    assign tx_msb[d] = msb[d % 2];
    assign tx_lsb[d] = lsb[d % 2];
  end

endmodule
