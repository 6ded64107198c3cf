// Input register and 1:2 demultiplexer from clk200 decisions to 32-bit words at clk100.
module rx_demux (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [17:0] d200_i,
  input  logic [4:0]  slip_i,        // first sample of the word in the 64-sample window
  input  logic        valid_i,
  output logic [17:0] samples_o,     // this clk200 word, registered
  output logic [17:0] previous_o,    // the word before it
  output logic        phase_o,       // high in the cycle that loads word_o
  output logic        clk100_o,
  output logic [31:0] word_o,
  output logic        word_valid_o,
  output logic        word_strobe_o, // high in the cycle after word_o changes
  output logic [3:0]  edges_o        // E1, E0 of the second half, then of the first
);

  logic [17:0] samples_q, previous_q;
  logic [31:0] older_q;
  logic        phase_q;
  logic [31:0] word_q;
  logic        word_valid_q, word_strobe_q;
  logic [3:0]  edges_q;
  logic [63:0] window;

  // SAMPLE HISTORY
  assign window = {samples_q[15:0], previous_q[15:0], older_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      samples_q  <= '0;
      previous_q <= '0;
      older_q    <= '0;
      phase_q    <= 1'b0;
    end else begin
      samples_q  <= d200_i;
      previous_q <= samples_q;
      older_q    <= {previous_q[15:0], older_q[31:16]};
      phase_q    <= ~phase_q;
    end
  end

  // WORD CAPTURE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q        <= '0;
      word_valid_q  <= 1'b0;
      word_strobe_q <= 1'b0;
      edges_q       <= '0;
    end else begin
      word_strobe_q <= phase_q;
      if (phase_q) begin
        word_q       <= window[slip_i +: 32];
        word_valid_q <= valid_i;
        edges_q      <= {samples_q[17:16], previous_q[17:16]};
      end
    end
  end

  assign samples_o     = samples_q;
  assign previous_o    = previous_q;
  assign phase_o       = phase_q;
  assign clk100_o      = phase_q;
  assign word_o        = word_q;
  assign word_valid_o  = word_valid_q;
  assign word_strobe_o = word_strobe_q;
  assign edges_o       = edges_q;

endmodule
