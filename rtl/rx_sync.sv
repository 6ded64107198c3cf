// Two-flop synchroniser for the asynchronous control inputs.
module rx_sync #(
  parameter int Width = 1
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] async_i,
  output logic [Width-1:0] sync_o
);

  logic [Width-1:0] stage_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stage_q <= '0;
      sync_q  <= '0;
    end else begin
      stage_q <= async_i;
      sync_q  <= stage_q;
    end
  end

  assign sync_o = sync_q;

endmodule
