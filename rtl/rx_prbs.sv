// PRBS7 (x^7 + x^6 + 1) checker with lock on data and a saturating error counter.
module rx_prbs #(
  parameter int LockWords   = 4,   // error-free words before lock
  parameter int LossErrors  = 8,   // errors in a word that count towards loss of lock
  parameter int LossWords   = 4,   // such words in a row that drop lock
  parameter int ErrorWidth  = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic [31:0]           word_i,
  input  logic                  strobe_i,
  input  logic                  enable_i,
  input  logic                  clear_i,
  output logic                  locked_o,
  output logic [ErrorWidth-1:0] errors_o
);

  localparam int LockWidth = $clog2(LockWords + 1);
  localparam int LossWidth = $clog2(LossWords + 1);

  logic [6:0]            history_q, history_d;  // last seven bits, bit 6 the latest
  logic                  locked_q, locked_d;
  logic [LockWidth-1:0]  good_q, good_d;
  logic [LossWidth-1:0]  bad_q, bad_d;
  logic [ErrorWidth-1:0] errors_q, errors_d;
  logic [38:0]           received, expected;
  logic [5:0]            self_errors, word_errors;
  logic [6:0]            received_tail, expected_tail;

  assign received_tail = word_i[31:25];
  assign expected_tail = expected[38:32];

  // PREDICTION
  // The received chain checks itself before lock. After lock the expected chain runs on its own.
  always_comb begin
    received = {word_i, history_q};
    expected = {32'b0, history_q};
    self_errors = '0;
    word_errors = '0;
    for (int i = 7; i < 39; i++) begin
      expected[i] = expected[i-6] ^ expected[i-7];
      self_errors = self_errors + 6'(received[i] ^ received[i-6] ^ received[i-7]);
      word_errors = word_errors + 6'(received[i] ^ expected[i]);
    end
  end

  // LOCK AND COUNT
  always_comb begin
    history_d = history_q;
    locked_d  = locked_q;
    good_d    = good_q;
    bad_d     = bad_q;
    errors_d  = errors_q;

    if (strobe_i) begin
      if (!enable_i) begin
        locked_d  = 1'b0;
        good_d    = '0;
        bad_d     = '0;
        history_d = received_tail;
      end else if (!locked_q) begin
        history_d = received_tail;
        if (self_errors == '0 && word_i != '0) begin
          good_d = good_q + LockWidth'(1);
          if (good_q == LockWidth'(LockWords - 1)) begin
            locked_d = 1'b1;
            bad_d    = '0;
          end
        end else begin
          good_d = '0;
        end
      end else begin
        history_d = expected_tail;
        if ({26'b0, word_errors} + 32'(errors_q) > 32'({ErrorWidth{1'b1}})) begin
          errors_d = '1;
        end else begin
          errors_d = errors_q + ErrorWidth'(word_errors);
        end
        if (word_errors > 6'(LossErrors)) begin
          bad_d = bad_q + LossWidth'(1);
          if (bad_q == LossWidth'(LossWords - 1)) begin
            locked_d = 1'b0;
            good_d   = '0;
          end
        end else begin
          bad_d = '0;
        end
      end
    end

    if (clear_i) errors_d = '0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      locked_q  <= 1'b0;
      good_q    <= '0;
      bad_q     <= '0;
      errors_q  <= '0;
    end else begin
      history_q <= history_d;
      locked_q  <= locked_d;
      good_q    <= good_d;
      bad_q     <= bad_d;
      errors_q  <= errors_d;
    end
  end

  assign locked_o = locked_q;
  assign errors_o = errors_q;

endmodule
