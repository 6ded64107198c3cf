// Integral path of the CDR: early/late votes from the retimed words step the fine code.
module rx_integral #(
  parameter int Threshold      = 128,  // net late votes for one fine step
  parameter int ActivityWords  = 256,  // window of the edge activity check
  parameter int ActivityMinimum = 8    // edge transitions needed in the window
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic [17:0] samples_i,
  input  logic [17:0] previous_i,
  output logic        step_up_o,
  output logic        step_down_o,
  output logic        active_o,
  output logic [1:0]  early_o,       // votes of this word, for the lock monitor
  output logic [1:0]  late_o
);

  localparam int AccumulatorWidth = $clog2(Threshold) + 2;
  localparam int WindowWidth      = $clog2(ActivityWords);
  localparam int SeenWidth        = $clog2(ActivityMinimum + 1);

  logic signed [AccumulatorWidth-1:0] accumulator_q, accumulator_d;
  logic                               step_up_q, step_up_d, step_down_q, step_down_d;
  logic [WindowWidth-1:0]             window_q;
  logic [SeenWidth-1:0]               seen_q;
  logic                               active_q;
  logic                               vote0_valid, vote1_valid, late0, late1;
  logic signed [2:0]                  net;
  logic [SeenWidth-1:0]               seen_next;
  logic signed [AccumulatorWidth-1:0] net_wide;

  localparam logic signed [AccumulatorWidth-1:0] Limit = AccumulatorWidth'(Threshold);

  // VOTES
  // E0 sits between D7 and D8 of this word, E1 between D15 of the previous word and D0 of this one.
  assign vote0_valid = samples_i[7] ^ samples_i[8];
  assign late0       = samples_i[16] == samples_i[8];
  assign vote1_valid = previous_i[15] ^ samples_i[0];
  assign late1       = previous_i[17] == samples_i[0];

  always_comb begin
    net = '0;
    if (vote0_valid) net = late0 ? net + 3'sd1 : net - 3'sd1;
    if (vote1_valid) net = late1 ? net + 3'sd1 : net - 3'sd1;
  end

  // ACCUMULATOR
  // The votes are registered, and a full accumulator steps on the cycle after it passes the limit, so
  // no cycle holds both the vote logic and the add, compare and subtract.
  logic signed [AccumulatorWidth-1:0] net_q;

  assign net_wide = AccumulatorWidth'(net);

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
      net_q         <= clear_i ? '0 : net_wide;
      accumulator_q <= accumulator_d;
      step_up_q     <= step_up_d;
      step_down_q   <= step_down_d;
    end
  end

  // EDGE ACTIVITY
  assign seen_next = seen_q + SeenWidth'((vote0_valid || vote1_valid) && seen_q < SeenWidth'(ActivityMinimum));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q <= '0;
      seen_q   <= '0;
      active_q <= 1'b0;
    end else begin
      window_q <= window_q + WindowWidth'(1);
      if (window_q == WindowWidth'(ActivityWords - 1)) begin
        active_q <= seen_next >= SeenWidth'(ActivityMinimum);
        seen_q   <= '0;
      end else begin
        seen_q <= seen_next;
      end
    end
  end

  assign early_o = 2'(vote0_valid && !late0) + 2'(vote1_valid && !late1);
  assign late_o  = 2'(vote0_valid && late0) + 2'(vote1_valid && late1);

  assign step_up_o   = step_up_q;
  assign step_down_o = step_down_q;
  assign active_o    = active_q;

endmodule
