// Receiver slice logic: sequencer, trim, ring control, demux and PRBS check.
module rx_logic (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic        idle,
  input  logic [17:0] d200,
  input  logic        mode_flag,
  output logic        ring_req,
  output logic [89:0] trim,
  output logic [5:0]  coarse,
  output logic [7:0]  fine,
  output logic        clk100,
  output logic [31:0] word,
  output logic        word_valid,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

endmodule
