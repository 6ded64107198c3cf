// Words above 16'hFF00 through rx_sigma_delta, which must hold the code at 255, and its reset code.
`timescale 1ns/1ps
module sigma_delta_over_tb;

  logic        clk200 = 1'b0;
  logic        rst_n  = 1'b0;
  logic [15:0] word   = 16'hff80;
  logic [7:0]  fine;
  logic        load   = 1'b1;

  rx_sigma_delta dut (
    .clk_i  (clk200),
    .rst_ni (rst_n),
    .load_i (load),
    .word_i (word),
    .fine_o (fine)
  );

  always #2.5 clk200 = ~clk200;
  always @(posedge clk200) load <= rst_n ? ~load : 1'b1;

  initial begin
    repeat (4) @(negedge clk200);
    $display("reset %0d", fine);
    rst_n = 1'b1;
    repeat (4) @(negedge clk200);
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(negedge clk200);
      $display("sample %h %0d", word, fine);
    end
    word = 16'hffff;
    repeat (4) @(negedge clk200);
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(negedge clk200);
      $display("sample %h %0d", word, fine);
    end
    $display("end of samples");
    $finish;
  end

endmodule
