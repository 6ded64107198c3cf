// Integral path of the CDR: the net early/late vote of each word, for the frequency word.
module rx_integral #(
  parameter int ActivityWords   = 128,  // window of the edge activity check, 1.28 us
  parameter int ActivityMinimum = 8     // edge transitions needed in the window
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [35:0]       pair_i,        // {later, earlier} sets of this word
  input  logic [17:0]       before_i,      // the later set of the word before
  output logic signed [3:0] net_o,         // late minus early votes, -4 to +4
  output logic              active_o,
  output logic              window_end_o,  // active_o has just taken the result of a whole window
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

  // EDGE ACTIVITY
  // Each set with a vote counts once, as a clk200 word did.
  logic [WindowWidth-1:0] window_q;
  logic [SeenWidth-1:0]   seen_q, seen_next;
  logic                   active_q, window_end_q;
  logic [1:0]             voting;

  assign voting    = 2'(|valid_earlier) + 2'(|valid_later);
  assign seen_next = (seen_q + SeenWidth'(voting) > SeenWidth'(ActivityMinimum)) ? SeenWidth'(ActivityMinimum)
                                                                                : seen_q + SeenWidth'(voting);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q     <= '0;
      seen_q       <= '0;
      active_q     <= 1'b0;
      window_end_q <= 1'b0;
    end else begin
      window_q     <= window_q + WindowWidth'(1);
      window_end_q <= window_q == WindowWidth'(ActivityWords - 1);
      if (window_q == WindowWidth'(ActivityWords - 1)) begin
        active_q <= seen_next >= SeenWidth'(ActivityMinimum);
        seen_q   <= '0;
      end else begin
        seen_q <= seen_next;
      end
    end
  end

  assign early_o = {early_later, early_earlier};
  assign late_o  = {late_count_later, late_count_earlier};

  assign net_o        = net_q;
  assign active_o     = active_q;
  assign window_end_o = window_end_q;

endmodule
