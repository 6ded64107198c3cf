// Second stage of the 1:2 demux: 32-bit words at clk100 from two clk200 decision sets.
module rx_demux (
  input  logic        clk_i,         // clk100
  input  logic        rst_ni,
  input  logic [35:0] pair_i,        // {later, earlier} sets from the clk200 capture
  input  logic [4:0]  slip_i,        // first sample of the word in the 64-sample window
  input  logic        valid_i,
  output logic [35:0] pair_o,        // this cycle's pair, registered
  output logic [17:0] before_o,      // the later set of the pair before it
  output logic [31:0] word_o,
  output logic        word_valid_o,
  output logic [3:0]  edges_o        // E1, E0 of the later set, then of the earlier
);

  logic [35:0] pair_q;
  logic [31:0] older_q;
  logic [17:0] before_q;
  logic [4:0]  slip_q;
  logic [31:0] word_q;
  logic        word_valid_q;
  logic [3:0]  edges_q;
  logic [63:0] window;

  // SAMPLE HISTORY
  // The word select leaves a flop of its own, so the 64-to-32 shifter starts from a register.
  assign window = {pair_q[33:18], pair_q[15:0], older_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pair_q   <= '0;
      older_q  <= '0;
      before_q <= '0;
      slip_q   <= '0;
    end else begin
      pair_q   <= pair_i;
      older_q  <= {pair_q[33:18], pair_q[15:0]};
      before_q <= pair_q[35:18];
      slip_q   <= slip_i;
    end
  end

  // WORD
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q       <= '0;
      word_valid_q <= 1'b0;
      edges_q      <= '0;
    end else begin
      word_q       <= window[slip_q +: 32];
      word_valid_q <= valid_i;
      edges_q      <= {pair_q[35:34], pair_q[17:16]};
    end
  end

  assign pair_o       = pair_q;
  assign before_o     = before_q;
  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;
  assign edges_o      = edges_q;

endmodule
