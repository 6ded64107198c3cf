// First-order sigma-delta on clk200 from the frequency word to the ring's fine code.
module rx_sigma_delta (
  input  logic        clk_i,       // clk200
  input  logic        rst_ni,
  input  logic        load_i,      // clk100 rises on this edge
  input  logic [15:0] word_i,      // fine code and 8 fraction bits, from clk100
  output logic [7:0]  fine_o
);

  logic [7:0] code_q, next_q, fraction_q, fine_q;

  // WORD
  // The clk100 tree puts its edges about 1.9 ns after clk200's at the slow library, so a word launched
  // on a clk100 rise reaches here near the next clk200 edge. It is loaded only on the edge after that,
  // when clk100 rises again, and the SDC gives these paths two clk200 periods. The code above it is
  // formed here too, so the modulator's own cycle holds only the fraction's add.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q     <= 8'd128;
      next_q     <= 8'd129;
      fraction_q <= '0;
    end else if (load_i) begin
      code_q     <= word_i[15:8];
      next_q     <= (word_i[15:8] == 8'd255) ? 8'd255 : word_i[15:8] + 8'd1;
      fraction_q <= word_i[7:0];
    end
  end

  // ACCUMULATOR
  // The slow library cannot add eight bits in a clk200 period, so the upper half adds one period
  // behind the lower, with its fraction and codes delayed to match. The codes then come out exactly
  // as a single-cycle modulator's, one period later.
  logic [4:0] low, high;
  logic [3:0] low_q, high_q, high_fraction_q;
  logic       carry_q;
  logic [7:0] code_delayed_q, next_delayed_q;

  assign low  = {1'b0, low_q} + {1'b0, fraction_q[3:0]};
  assign high = {1'b0, high_q} + {1'b0, high_fraction_q} + {4'd0, carry_q};

  // MODULATOR
  // A word above 16'hFF00 never comes from upstream, but a carry on code 255 is still held at 255
  // so that the ring never jumps to the bottom of its range.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q           <= '0;
      carry_q         <= 1'b0;
      high_fraction_q <= '0;
      code_delayed_q  <= 8'd128;
      next_delayed_q  <= 8'd129;
      high_q          <= '0;
      fine_q          <= 8'd128;
    end else begin
      low_q           <= low[3:0];
      carry_q         <= low[4];
      high_fraction_q <= fraction_q[7:4];
      code_delayed_q  <= code_q;
      next_delayed_q  <= next_q;
      high_q          <= high[3:0];
      fine_q          <= high[4] ? next_delayed_q : code_delayed_q;
    end
  end

  assign fine_o = fine_q;

endmodule
