// ----------------------------------------------------------------------------
// rx_lane.sv    One DQ's receive FIFO, re-centring and word aligner
// ----------------------------------------------------------------------------

module rx_lane (
  input  logic             clk_word,
  input  logic             reset_n,
  input  logic             rst_n,
  input  logic             clk250_rx,
  input  logic [7:0]       rx_lo,
  input  logic [7:0]       rx_mid,
  input  logic [7:0]       rx_hi,
  input  logic             bank_swap,
  input  logic [1:0]       lane_mode,
  output logic [15:0]      word_msb,
  output logic [15:0]      word_lsb,
  output logic [1:0][15:0] entry_lsb,
  output logic             read,
  output logic             alive,
  output logic             framed
);

  import prbs7_pkg::*;

  // --------------------------------------------------------------------------
  // Receive clock side
  // --------------------------------------------------------------------------

  logic        rx_reset_n;
  logic [1:0]  count;
  logic [3:0]  delay;
  logic [15:0] previous;
  logic [31:0] fifo [2];

  reset_sync u_rx_reset (.clk(clk250_rx), .rst_n(rst_n), .rst_n_sync(rx_reset_n));

  logic        last_msb, last_lsb;
  logic [6:0]  past_msb, past_lsb;
  logic [7:0]  rx_lsb, symbol_msb, symbol_lsb, hot;
  logic [3:0]  early_msb, early_lsb;
  logic [14:0] window_msb, window_lsb;

  // Gray decode: msb = mid, lsb = low ^ high. Bits [3:0] are bank 0's decisions.
  // Bank 0 takes the even places of the symbol stream. Where bank 1 samples first,
  // bank 0's samples are taken one later, which keeps the stream in time order and
  // leaves the remaining one-symbol shift to the aligner.
  assign rx_lsb     = rx_lo ^ rx_hi;
  assign early_msb  = bank_swap ? {rx_mid[2:0], last_msb} : rx_mid[3:0];
  assign early_lsb  = bank_swap ? {rx_lsb[2:0], last_lsb} : rx_lsb[3:0];
  assign symbol_msb = {rx_mid[7], early_msb[3], rx_mid[6], early_msb[2],
                       rx_mid[5], early_msb[1], rx_mid[4], early_msb[0]};
  assign symbol_lsb = {rx_lsb[7], early_lsb[3], rx_lsb[6], early_lsb[2],
                       rx_lsb[5], early_lsb[1], rx_lsb[4], early_lsb[0]};
  assign window_msb = {symbol_msb, past_msb};
  assign window_lsb = {symbol_lsb, past_lsb};
  assign hot        = 8'b1 << delay[2:0];

  // Delays of 0 to 7 symbols shift each chunk; a delay of 8 more writes the word one
  // receive clock later. The delay changes only while framing, and the word written
  // across the change is discarded there. A case on the one-hot delay synthesises to
  // an AND-OR of selects shared by both planes, fewer cells than a tree of two-way
  // selects, and Icarus runs it in this block faster than written out as an AND-OR.
  always_ff @(posedge clk250_rx) begin : receive
    logic [7:0] chunk_msb, chunk_lsb;

    {chunk_lsb, chunk_msb} = '0;
    case (1'b1)
      hot[0]: {chunk_lsb, chunk_msb} = {window_lsb[14:7], window_msb[14:7]};
      hot[1]: {chunk_lsb, chunk_msb} = {window_lsb[13:6], window_msb[13:6]};
      hot[2]: {chunk_lsb, chunk_msb} = {window_lsb[12:5], window_msb[12:5]};
      hot[3]: {chunk_lsb, chunk_msb} = {window_lsb[11:4], window_msb[11:4]};
      hot[4]: {chunk_lsb, chunk_msb} = {window_lsb[10:3], window_msb[10:3]};
      hot[5]: {chunk_lsb, chunk_msb} = {window_lsb[9:2],  window_msb[9:2]};
      hot[6]: {chunk_lsb, chunk_msb} = {window_lsb[8:1],  window_msb[8:1]};
      hot[7]: {chunk_lsb, chunk_msb} = {window_lsb[7:0],  window_msb[7:0]};
    endcase

    last_msb <= rx_mid[3];
    last_lsb <= rx_lsb[3];
    past_msb <= symbol_msb[7:1];
    past_lsb <= symbol_lsb[7:1];
    previous <= {chunk_lsb, chunk_msb};
    if (count[0] == delay[3])
      fifo[count[1]] <= {chunk_lsb, previous[15:8], chunk_msb, previous[7:0]};
  end

  always_ff @(posedge clk250_rx or negedge rx_reset_n)
    if (!rx_reset_n) count <= 2'd0;
    else             count <= count + 2'd1;

  // --------------------------------------------------------------------------
  // Word clock side
  // --------------------------------------------------------------------------

  logic [1:0] gray_sync, gray_seen, counted, after, written;
  logic       changed, ran, marker;
  logic       hold_off;
  logic [3:0] marker_at;

  bit_sync #(.WIDTH(2)) u_count (.clk(clk_word), .rst_n(reset_n), .d(count ^ (count >> 1)),
                                 .q(gray_sync));

  // Each word is read from the entry written 4 to 12 ns before the word edge that
  // takes it, which leaves 4 ns either side at any receive clock phase. The
  // synchronised count is two receive clocks old, so that write is the first one of
  // the word's parity at least three counts past it.
  assign counted = {gray_sync[1], ^gray_sync};
  assign after   = counted + 2'd3;
  assign written = after[0] == delay[3] ? after : after + 2'd1;
  assign changed = gray_sync != gray_seen;
  assign alive   = changed && ran;

  // The aligned word. The checker takes the LSBs from both entries and makes the
  // read choice itself, among all DQs at once, which costs fewer cells than a select
  // in every DQ.
  assign word_msb     = fifo[read][15:0];
  assign word_lsb     = fifo[read][31:16];
  assign entry_lsb[0] = fifo[0][31:16];
  assign entry_lsb[1] = fifo[1][31:16];

  // Marker: one level-3 symbol in a word of level-0 symbols. PRBS7 never runs seven
  // MSBs of 0, so no PRBS word passes for one. Bit k of its place is set where some
  // MSB with bit k of its index set is 1; exactly one MSB is set where, for every k,
  // either those or the others are all 0.
  logic [3:0] ones, zeros;

  assign ones  = {|(word_msb & 16'hFF00), |(word_msb & 16'hF0F0),
                  |(word_msb & 16'hCCCC), |(word_msb & 16'hAAAA)};
  assign zeros = {|(word_msb & 16'h00FF), |(word_msb & 16'h0F0F),
                  |(word_msb & 16'h3333), |(word_msb & 16'h5555)};

  assign marker    = &(ones ^ zeros);
  assign marker_at = ones;

  // While framing, the read entry is re-centred every word and a marker moves the
  // framing to its start. The word after a move was written partly before it, so a
  // marker in it is ignored; a word read across a restart costs only a word. The
  // framing registers are set at every re-centring before they are read, so only the
  // status bits are reset.
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      gray_seen <= 2'b00;
      ran       <= 1'b0;
      framed    <= 1'b0;
    end else begin
      gray_seen <= gray_sync;
      ran       <= changed;
      if (lane_mode == LANE_RESYNC)                            framed <= 1'b0;
      else if (lane_mode == LANE_FRAME && marker && !hold_off) framed <= 1'b1;
    end

  always_ff @(posedge clk_word)
    case (lane_mode)
      LANE_RESYNC: begin
        read     <= written[1];
        delay    <= 4'd0;
        hold_off <= 1'b0;
      end
      LANE_FRAME: begin
        read     <= written[1];
        hold_off <= 1'b0;
        if (marker && !hold_off) begin
          delay    <= delay - marker_at;
          hold_off <= marker_at != 4'd0;
        end
      end
      default: read <= !read;
    endcase

endmodule
