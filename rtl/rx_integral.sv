// Integral path of the CDR: the net early/late vote of each word, for the frequency word, and the
// edge activity and edge quality of each window, for loss of lock.
module rx_integral #(
  parameter int ActivityWords    = 128,  // window of the edge activity check, 1.28 us
  parameter int ActivityMinimum  = 12,   // edge transitions needed in the window, 8 before the edge quality count
  parameter int QualityThreshold = 1     // edge samples off two equal neighbours in a window that drop lock: a slip
                                         // at 1% gives 2.6 to 3.2 a window on the transistors' pulse (lone bits
                                         // 0.98 UI wide), so the plan's 4 let half the slips through two windows
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [35:0]       pair_i,        // {later, earlier} sets of this word
  input  logic [17:0]       before_i,      // the later set of the word before
  output logic signed [3:0] net_o,         // late minus early votes, -4 to +4
  output logic              active_o,
  output logic              window_end_o,  // active_o has just taken the result of a whole window
  output logic              clean_o,       // and the window's quality count stayed under the threshold
  output logic              quality_hit_o, // the count of the window in progress has reached the threshold
  output logic [9:0]        quality_o,     // the count of the last whole window, for the register file
  output logic [3:0]        early_o,       // votes of the later set, then of the earlier, for the lock monitor
  output logic [3:0]        late_o
);

  localparam int WindowWidth = $clog2(ActivityWords);
  localparam int SeenWidth   = $clog2(ActivityMinimum + 1);

  logic [17:0] earlier, later;
  logic [1:0]  valid_earlier, valid_later, late_earlier, late_later;

  // VOTES
  // E0 sits between D7 and D8 of its own set, E1 between D15 of the set before and D0.
  assign earlier = pair_i[17:0];
  assign later   = pair_i[35:18];

  assign valid_earlier = {before_i[15] ^ earlier[0], earlier[7] ^ earlier[8]};
  assign late_earlier  = {before_i[17] == earlier[0], earlier[16] == earlier[8]};
  assign valid_later   = {earlier[15] ^ later[0], later[7] ^ later[8]};
  assign late_later    = {earlier[17] == later[0], later[16] == later[8]};

  logic [1:0] early_earlier, early_later, late_count_earlier, late_count_later;

  assign early_earlier      = 2'(valid_earlier[0] && !late_earlier[0]) + 2'(valid_earlier[1] && !late_earlier[1]);
  assign late_count_earlier = 2'(valid_earlier[0] && late_earlier[0]) + 2'(valid_earlier[1] && late_earlier[1]);
  assign early_later        = 2'(valid_later[0] && !late_later[0]) + 2'(valid_later[1] && !late_later[1]);
  assign late_count_later   = 2'(valid_later[0] && late_later[0]) + 2'(valid_later[1] && late_later[1]);

  // NET VOTE
  // The vote is registered, so the sequencer's add starts from a flop.
  logic signed [3:0] net, net_q;

  assign net = 4'(late_count_earlier) + 4'(late_count_later) - 4'(early_earlier) - 4'(early_later);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) net_q <= '0;
    else         net_q <= net;
  end

  // EDGE ACTIVITY AND EDGE QUALITY
  // Each set with a vote counts once, as a clk200 word did. An edge sample between two equal data
  // samples can differ from them only when the input crosses the threshold twice within that UI: a
  // lone bit narrower than the samples' spacing, with the edge sample inside it and the data samples
  // outside, so about half a UI from lock. In lock the edge samples sit on the bit boundaries and the
  // count is zero by construction; a slipping ring, or an input that is not data, raises it.
  localparam int QualityWidth = 10;      // up to 4 a word, 512 a window

  logic [WindowWidth-1:0]  window_q;
  logic [SeenWidth-1:0]    seen_q, seen_next;
  logic                    active_q, window_end_q;
  logic [1:0]              voting;
  logic [3:0]              off_edge;
  logic [2:0]              off_count;
  logic [QualityWidth-1:0] quality_q, quality_sum, quality_last_q;
  logic                    quality_hit_q, clean_q;

  assign voting    = 2'(|valid_earlier) + 2'(|valid_later);
  assign seen_next = (seen_q + SeenWidth'(voting) > SeenWidth'(ActivityMinimum)) ? SeenWidth'(ActivityMinimum)
                                                                                : seen_q + SeenWidth'(voting);

  assign off_edge[0] = (earlier[7] == earlier[8]) && (earlier[16] != earlier[8]);
  assign off_edge[1] = (before_i[15] == earlier[0]) && (before_i[17] != earlier[0]);
  assign off_edge[2] = (later[7] == later[8]) && (later[16] != later[8]);
  assign off_edge[3] = (earlier[15] == later[0]) && (earlier[17] != later[0]);
  assign off_count   = 3'(off_edge[0]) + 3'(off_edge[1]) + 3'(off_edge[2]) + 3'(off_edge[3]);
  assign quality_sum = quality_q + QualityWidth'(off_count);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q       <= '0;
      seen_q         <= '0;
      active_q       <= 1'b0;
      window_end_q   <= 1'b0;
      quality_q      <= '0;
      quality_last_q <= '0;
      quality_hit_q  <= 1'b0;
      clean_q        <= 1'b0;
    end else begin
      window_q      <= window_q + WindowWidth'(1);
      window_end_q  <= window_q == WindowWidth'(ActivityWords - 1);
      quality_hit_q <= quality_sum >= QualityWidth'(QualityThreshold);
      if (window_q == WindowWidth'(ActivityWords - 1)) begin
        active_q       <= seen_next >= SeenWidth'(ActivityMinimum);
        seen_q         <= '0;
        quality_q      <= '0;
        quality_last_q <= quality_sum;
        clean_q        <= quality_sum < QualityWidth'(QualityThreshold);
      end else begin
        seen_q    <= seen_next;
        quality_q <= quality_sum;
      end
    end
  end

  assign clean_o       = clean_q;
  assign quality_hit_o = quality_hit_q;
  assign quality_o     = quality_last_q;

  assign early_o = {early_later, early_earlier};
  assign late_o  = {late_count_later, late_count_earlier};

  assign net_o        = net_q;
  assign active_o     = active_q;
  assign window_end_o = window_end_q;

endmodule
