// Fixed frequency words through rx_sigma_delta, with the fine code printed at every clk200 cycle.
`timescale 1ns/1ps
module sigma_delta_tb;

  localparam real HalfPeriod   = 2.5;
  localparam int  ResetCycles  = 4;
  localparam int  SettleCycles = 4;
  localparam int  RunCycles    = 1024;
  localparam int  Words        = 11;

  logic        clk200;
  logic        rst_n;
  logic        load;                   // clk100 rises on every other clk200 edge
  logic [15:0] word;
  logic [7:0]  fine;

  // 0, 1/256, 0.5, 255/256, 60 + 85/256, 127.25, 128, 128 + 255/256, 254.75, 254 + 255/256, 255
  logic [15:0] words [Words] = '{
    16'h0000, 16'h0001, 16'h0080, 16'h00ff, 16'h3c55, 16'h7f40,
    16'h8000, 16'h80ff, 16'hfec0, 16'hfeff, 16'hff00
  };

  rx_sigma_delta dut (
    .clk_i  (clk200),
    .rst_ni (rst_n),
    .load_i (load),
    .word_i (word),
    .fine_o (fine)
  );

  // CLOCK
  initial begin
    clk200 = 1'b0;
    forever #HalfPeriod clk200 = ~clk200;
  end

  always_ff @(posedge clk200 or negedge rst_n) begin
    if (!rst_n) load <= 1'b1;
    else        load <= ~load;
  end

  // WORDS
  // Inputs change and the code is read on the falling edge, half a period from the edge that loads it.
  initial begin
    rst_n = 1'b0;
    word  = 16'h8000;
    repeat (ResetCycles) @(negedge clk200);
    rst_n = 1'b1;

    for (int index = 0; index < Words; index++) begin
      word = words[index];
      repeat (SettleCycles) @(negedge clk200);
      for (int cycle = 0; cycle < RunCycles; cycle++) begin
        @(negedge clk200);
        $display("sample %h %0d", word, fine);
      end
    end
    $display("end of samples");
    $finish;
  end

endmodule
