// Mean of the frequency word over each edge activity window, kept from windows that held lock, for
// the relock on data after a loss.
module rx_mean #(
  parameter int WindowWords = 128        // the activity window of rx_integral, whose end strobe it takes
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,            // the sequencer's frequency word
  input  logic        window_end_i,      // an activity window has just ended
  input  logic        keep_i,            // with window_end_i: that window held lock throughout, with clean edges
  input  logic        load_i,            // lock declared: both kept means start from word_i
  output logic [15:0] mean_o             // the older of the last two kept means
);

  localparam int Shift    = $clog2(WindowWords);
  localparam int SumWidth = 16 + Shift;

  // A single sample of the word sat 72 ppm from the word at a drop, so the mean over a window is kept.
  // The window before the last kept one is restored, because a slip or a dead input can begin inside
  // a window whose edge count stays under the threshold.
  logic [SumWidth-1:0] sum_q;
  logic [15:0]         candidate_q, mean_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_q       <= '0;
      candidate_q <= 16'h8000;
      mean_q      <= 16'h8000;
    end else begin
      sum_q <= window_end_i ? SumWidth'(word_i) : sum_q + SumWidth'(word_i);
      if (load_i) begin
        candidate_q <= word_i;
        mean_q      <= word_i;
      end else if (window_end_i && keep_i) begin
        candidate_q <= sum_q[SumWidth-1:Shift];
        mean_q      <= candidate_q;
      end
    end
  end

  assign mean_o = mean_q;

endmodule
