// Counter and flag with every flop reset, for the reset bench's planted check.
module logic_reset_clean;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] count_q;
  logic       flag_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= '0;
    else        count_q <= count_q + 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flag_q <= 1'b0;
    else        flag_q <= flag_q;
  end

  always #5 clk = ~clk;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk);
      $display("out count %b", count_q);
      $display("out flag %b", flag_q);
    end
    $display("end of samples");
    $finish;
  end

endmodule
