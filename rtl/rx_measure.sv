// Run-length counter that times a number of training-pattern periods in samples, a 32-sample word a cycle.
module rx_measure #(
  parameter int SpanWidth = 17
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        start_i,
  input  logic                        abort_i,
  input  logic [8:0]                  periods_i,
  input  logic                        rise_i,
  input  logic                        rise_two_i,
  input  logic [4:0]                  rise_first_i,
  input  logic [4:0]                  rise_last_i,
  input  logic                        short_i,
  input  logic                        tiny_i,
  output logic                        done_o,
  output logic                        bad_o,
  output logic                        noise_o,  // void on a run that no ring rate makes of the pattern
  output logic signed [SpanWidth:0]   error_o   // samples over 32 per period, positive when the ring is fast
);

  logic                      active_q, active_d;
  logic                      started_q, started_d;
  logic [8:0]                periods_q, periods_d;
  logic [SpanWidth-1:0]      span_q, span_d;
  logic                      done_q, done_d;
  logic                      bad_q, bad_d;
  logic                      noise_q, noise_d;
  logic signed [SpanWidth:0] error_q, error_d;
  logic [SpanWidth-1:0]      span_end_q, span_end_d;
  logic                      finish_q, finish_d;   // the last period is in, its error follows a cycle later
  logic                      span_full;

  assign span_full = span_q[SpanWidth-1];

  always_comb begin
    active_d  = active_q;
    started_d = started_q;
    periods_d = periods_q;
    span_d    = span_q;
    done_d    = 1'b0;
    bad_d     = bad_q;
    noise_d   = noise_q;
    error_d   = error_q;
    finish_d  = 1'b0;
    span_end_d = span_end_q;

    if (finish_q) begin
      done_d  = 1'b1;
      error_d = $signed({1'b0, span_end_q}) - $signed({1'b0, SpanWidth'(periods_i) << 5});
    end

    if (abort_i) begin
      active_d = 1'b0;
    end else if (start_i) begin
      active_d  = 1'b1;
      started_d = 1'b0;
      periods_d = '0;
      span_d    = '0;
      bad_d     = 1'b0;
      noise_d   = 1'b0;
    end else if (active_q) begin
      // Anything shorter than MinRun is not the training pattern, so the count is dropped.
      if (short_i || (started_q && span_full)) begin
        active_d = 1'b0;
        done_d   = 1'b1;
        bad_d    = 1'b1;
        noise_d  = tiny_i;
      end else if (!started_q) begin
        if (rise_i) begin
          started_d = 1'b1;
          span_d    = SpanWidth'(32) - SpanWidth'(rise_last_i);
        end
      end else begin
        // A slow ring puts a period under 32 samples, so a word can hold two rising transitions.
        span_d = span_q + SpanWidth'(32);
        if (rise_i) begin
          periods_d = periods_q + (rise_two_i ? 9'd2 : 9'd1);
          if (periods_q + 9'd1 == periods_i) begin
            active_d   = 1'b0;
            finish_d   = 1'b1;
            span_end_d = span_q + SpanWidth'(rise_first_i);
          end else if (rise_two_i && periods_q + 9'd2 == periods_i) begin
            active_d   = 1'b0;
            finish_d   = 1'b1;
            span_end_d = span_q + SpanWidth'(rise_last_i);
          end
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      active_q  <= 1'b0;
      started_q <= 1'b0;
      periods_q <= '0;
      span_q    <= '0;
      done_q    <= 1'b0;
      bad_q     <= 1'b0;
      noise_q   <= 1'b0;
      error_q   <= '0;
      finish_q  <= 1'b0;
      span_end_q <= '0;
    end else begin
      active_q  <= active_d;
      started_q <= started_d;
      periods_q <= periods_d;
      span_q    <= span_d;
      done_q    <= done_d;
      bad_q     <= bad_d;
      noise_q   <= noise_d;
      error_q   <= error_d;
      finish_q  <= finish_d;
      span_end_q <= span_end_d;
    end
  end

  assign done_o  = done_q;
  assign bad_o   = bad_q;
  assign noise_o = noise_q;
  assign error_o = error_q;

endmodule
