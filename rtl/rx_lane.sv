// ----------------------------------------------------------------------------
// rx_lane.sv    One DQ's receive FIFO, re-centring and word aligner
// ----------------------------------------------------------------------------

module rx_lane (
  input  logic        clk_word,
  input  logic        reset_n,
  input  logic        rst_n,
  input  logic        clk250_rx,
  input  logic [7:0]  rx_lo,
  input  logic [7:0]  rx_mid,
  input  logic [7:0]  rx_hi,
  input  logic        bank_swap,
  input  logic [1:0]  lane_mode,
  output logic [15:0] word_msb,
  output logic [15:0] word_lsb,
  output logic        alive,
  output logic        framed
);

  import prbs7_pkg::*;

  // --------------------------------------------------------------------------
  // Receive clock side
  // --------------------------------------------------------------------------

  logic        rx_reset_n;
  logic [7:0]  symbol_msb, symbol_lsb;
  logic [6:0]  past_msb, past_lsb;
  logic [14:0] window_msb, window_lsb;
  logic [7:0]  chunk_msb, chunk_lsb;
  logic [15:0] previous;
  logic [31:0] fifo [2];
  logic [1:0]  count;
  logic [3:0]  delay;

  reset_sync u_rx_reset (.clk(clk250_rx), .rst_n(rst_n), .rst_n_sync(rx_reset_n));

  // Banks to symbols in time order, Gray decode: msb = mid, lsb = low ^ high
  logic [7:0] rx_lsb;
  logic [3:0] early_msb, late_msb, early_lsb, late_lsb;

  assign rx_lsb     = rx_lo ^ rx_hi;
  assign early_msb  = bank_swap ? rx_mid[7:4] : rx_mid[3:0];
  assign late_msb   = bank_swap ? rx_mid[3:0] : rx_mid[7:4];
  assign early_lsb  = bank_swap ? rx_lsb[7:4] : rx_lsb[3:0];
  assign late_lsb   = bank_swap ? rx_lsb[3:0] : rx_lsb[7:4];
  assign symbol_msb = {late_msb[3], early_msb[3], late_msb[2], early_msb[2],
                       late_msb[1], early_msb[1], late_msb[0], early_msb[0]};
  assign symbol_lsb = {late_lsb[3], early_lsb[3], late_lsb[2], early_lsb[2],
                       late_lsb[1], early_lsb[1], late_lsb[0], early_lsb[0]};

  // Delays of 0 to 7 symbols shift each chunk; a delay of 8 more writes the word one
  // receive clock later. The delay changes only while framing, and the word written
  // across the change is discarded there.
  assign window_msb = {symbol_msb, past_msb};
  assign window_lsb = {symbol_lsb, past_lsb};
  assign chunk_msb  = window_msb[3'd7 - delay[2:0] +: 8];
  assign chunk_lsb  = window_lsb[3'd7 - delay[2:0] +: 8];

  always_ff @(posedge clk250_rx) begin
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
  logic       read, changed, ran, marker;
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

  assign word_msb = fifo[read][15:0];
  assign word_lsb = fifo[read][31:16];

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
  // marker in it is ignored; a word read across a restart costs only a word.
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      gray_seen <= 2'b00;
      ran       <= 1'b0;
      read      <= 1'b0;
      delay     <= 4'd0;
      framed    <= 1'b0;
      hold_off  <= 1'b0;
    end else begin
      gray_seen <= gray_sync;
      ran       <= changed;
      case (lane_mode)
        LANE_RESYNC: begin
          read     <= written[1];
          delay    <= 4'd0;
          framed   <= 1'b0;
          hold_off <= 1'b0;
        end
        LANE_FRAME: begin
          read     <= written[1];
          hold_off <= 1'b0;
          if (marker && !hold_off) begin
            delay    <= delay - marker_at;
            framed   <= 1'b1;
            hold_off <= marker_at != 4'd0;
          end
        end
        default: read <= !read;
      endcase
    end

endmodule
