// Integral path of the CDR: early/late votes from the retimed sets step the fine code.
module rx_integral #(
  parameter int Threshold       = 128,  // net late votes for one fine step
  parameter int ActivityWords   = 128,  // window of the edge activity check, 1.28 us
  parameter int ActivityMinimum = 8     // edge transitions needed in the window
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic [35:0] pair_i,        // {later, earlier} sets of this word
  input  logic [17:0] before_i,      // the later set of the word before
  output logic        step_up_o,
  output logic        step_down_o,
  output logic        active_o,
  output logic        window_end_o,  // active_o has just taken the result of a whole window
  output logic [3:0]  early_o,       // votes of the later set, then of the earlier, for the lock monitor
  output logic [3:0]  late_o
);

  localparam int AccumulatorWidth = $clog2(Threshold) + 2;
  localparam int WindowWidth      = $clog2(ActivityWords);
  localparam int SeenWidth        = $clog2(ActivityMinimum + 1);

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

  // ACCUMULATOR
  // The votes are registered, and a full accumulator steps on the cycle after it passes the limit, so
  // no cycle holds both the vote logic and the add, compare and subtract.
  logic signed [AccumulatorWidth-1:0] accumulator_q, accumulator_d, net_q;
  logic signed [AccumulatorWidth-1:0] net;
  logic                               step_up_q, step_up_d, step_down_q, step_down_d;

  localparam logic signed [AccumulatorWidth-1:0] Limit = AccumulatorWidth'(Threshold);

  assign net = AccumulatorWidth'(late_count_earlier) + AccumulatorWidth'(late_count_later)
             - AccumulatorWidth'(early_earlier) - AccumulatorWidth'(early_later);

  always_comb begin
    accumulator_d = accumulator_q;
    step_up_d     = 1'b0;
    step_down_d   = 1'b0;
    if (clear_i) begin
      accumulator_d = '0;
    end else if (enable_i) begin
      if (accumulator_q >= Limit) begin
        accumulator_d = accumulator_q + net_q - Limit;
        step_up_d     = 1'b1;
      end else if (accumulator_q <= -Limit) begin
        accumulator_d = accumulator_q + net_q + Limit;
        step_down_d   = 1'b1;
      end else begin
        accumulator_d = accumulator_q + net_q;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      net_q         <= '0;
      accumulator_q <= '0;
      step_up_q     <= 1'b0;
      step_down_q   <= 1'b0;
    end else begin
      net_q         <= clear_i ? '0 : net;
      accumulator_q <= accumulator_d;
      step_up_q     <= step_up_d;
      step_down_q   <= step_down_d;
    end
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

  assign step_up_o   = step_up_q;
  assign step_down_o = step_down_q;
  assign active_o     = active_q;
  assign window_end_o = window_end_q;

endmodule
