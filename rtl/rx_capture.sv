// Capture of the retimed decisions on clk200, first stage of the 1:2 demux and the clk100 divider.
module rx_capture (
  input  logic        clk_i,       // clk200
  input  logic        rst_ni,
  input  logic [17:0] d200_i,
  output logic        clk100_o,
  output logic        rise_o,      // clk100 rises on the next clk200 edge
  output logic [35:0] pair_o       // {later, earlier} decisions, stable from one clk100 rise to the next
);

  logic        divide_q, phase_q;
  logic [17:0] earlier_q;
  logic [35:0] pair_q;

  // DIVIDER
  // The clk100 flop drives clock pins and the port only. Its complement is kept in a second flop that
  // feeds its D input and the capture's enables, so no clock net reaches a data pin.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      divide_q <= 1'b0;
      phase_q  <= 1'b1;
    end else begin
      divide_q <= phase_q;
      phase_q  <= ~phase_q;
    end
  end

  // PAIR
  // The earlier set is taken on the edge that raises clk100 and the pair on the edge that lowers it, so
  // the pair never changes on an edge that clocks the clk100 flops that read it.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      earlier_q <= '0;
      pair_q    <= '0;
    end else if (!phase_q) begin
      pair_q <= {d200_i, earlier_q};
    end else begin
      earlier_q <= d200_i;
    end
  end

  assign clk100_o = divide_q;
  assign rise_o   = phase_q;
  assign pair_o   = pair_q;

endmodule
