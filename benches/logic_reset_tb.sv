// Power-up reset test of rx_logic with every register starting unknown.
`timescale 1ns/1ps
module logic_reset_tb;

  localparam real HalfPeriod   = 2.5;
  localparam int  ResetCycles  = 4;
  localparam int  CheckCycles  = 32;

  logic        clk200;
  logic        rst_n;
  logic        idle;
  logic [17:0] d200;
  logic        mode_flag;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic        ring_req;
  logic [89:0] trim;
  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic        clk100;
  logic [31:0] word;
  logic        word_valid;
  logic [15:0] reg_rdata;

  rx_logic dut (.*);

  // INPUTS
  initial begin
    clk200    = 1'b0;
    rst_n     = 1'b0;
    idle      = 1'b1;
    mode_flag = 1'b0;
    d200      = 18'h0_00ff;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    forever #HalfPeriod clk200 = ~clk200;
  end

  always @(negedge clk200) begin
    d200 <= {d200[16:0], d200[17]};
  end

  // RESET, THEN SAMPLE EVERY OUTPUT
  // The register address steps through all sixteen values so every readable register is seen.
  initial begin
    repeat (ResetCycles) @(negedge clk200);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CheckCycles; cycle++) begin
      @(negedge clk200);
      reg_addr = 4'(cycle);
      #1;
      $display("out ring_req %b", ring_req);
      $display("out trim %b", trim);
      $display("out coarse %b", coarse);
      $display("out fine %b", fine);
      $display("out clk100 %b", clk100);
      $display("out word %b", word);
      $display("out word_valid %b", word_valid);
      $display("out reg_rdata %b", reg_rdata);
    end
    $display("end of samples");
    $finish;
  end

endmodule
