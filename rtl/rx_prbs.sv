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
  logic [38:0]           received, expected;
  logic [31:0]           self_flags, word_flags;
  logic [31:0]           self_flags_q, word_flags_q;
  logic [3:0]            flagged_q;             // word in the flag, group and count stages
  logic [2:0]            nonzero_q;
  logic [15:0]           self_groups, word_groups, self_groups_q, word_groups_q;
  logic [5:0]            self_errors, word_errors;
  logic [5:0]            self_count_q, word_count_q;
  logic                  check_q;
  logic [6:0]            received_tail, expected_tail;

  assign received_tail = word_i[31:25];
  assign expected_tail = expected[38:32];

  // PREDICTION
  // The received chain checks itself before lock. After lock the expected chain runs on its own.
  // The mismatch flags are counted in three stages after the word (groups of eight, the sum, the
  // counter), so the lock state lags by a word, which only delays lock and its loss by a word.
  always_comb begin
    received = {word_i, history_q};
    expected = {32'b0, history_q};
    for (int i = 7; i < 39; i++) begin
      expected[i]     = expected[i-6] ^ expected[i-7];
      self_flags[i-7] = received[i] ^ received[i-6] ^ received[i-7];
      word_flags[i-7] = received[i] ^ expected[i];
    end
  end

  always_comb begin
    for (int g = 0; g < 4; g++) begin
      self_groups[4*g +: 4] = '0;
      word_groups[4*g +: 4] = '0;
      for (int i = 0; i < 8; i++) begin
        self_groups[4*g +: 4] = self_groups[4*g +: 4] + 4'(self_flags_q[8*g + i]);
        word_groups[4*g +: 4] = word_groups[4*g +: 4] + 4'(word_flags_q[8*g + i]);
      end
    end
  end

  assign self_errors = 6'(self_groups_q[3:0]) + 6'(self_groups_q[7:4]) + 6'(self_groups_q[11:8]) + 6'(self_groups_q[15:12]);
  assign word_errors = 6'(word_groups_q[3:0]) + 6'(word_groups_q[7:4]) + 6'(word_groups_q[11:8]) + 6'(word_groups_q[15:12]);

  // LOCK AND COUNT
  always_comb begin
    history_d = history_q;
    locked_d  = locked_q;
    good_d    = good_q;
    bad_d     = bad_q;

    if (strobe_i) begin
      history_d = locked_q ? expected_tail : received_tail;
      if (!enable_i) begin
        locked_d  = 1'b0;
        good_d    = '0;
        bad_d     = '0;
        history_d = received_tail;
      end
    end

    if (check_q) begin
      if (!locked_q) begin
        if (self_count_q == '0 && nonzero_q[2]) begin
          good_d = good_q + LockWidth'(1);
          if (good_q == LockWidth'(LockWords - 1)) begin
            locked_d = 1'b1;
            bad_d    = '0;
          end
        end else begin
          good_d = '0;
        end
      end else begin
        if (word_count_q > 6'(LossErrors)) begin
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

  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      self_flags_q  <= '0;
      word_flags_q  <= '0;
      self_groups_q <= '0;
      word_groups_q <= '0;
      self_count_q  <= '0;
      word_count_q  <= '0;
      flagged_q     <= '0;
      nonzero_q     <= '0;
      check_q       <= 1'b0;
    end else begin
      flagged_q <= {flagged_q[2:0], strobe_i && enable_i};
      check_q   <= flagged_q[2] && enable_i;
      if (strobe_i) begin
        self_flags_q <= self_flags;
        word_flags_q <= word_flags;
        nonzero_q[0] <= word_i != '0;
      end
      if (flagged_q[0]) begin
        self_groups_q <= self_groups;
        word_groups_q <= word_groups;
        nonzero_q[1]  <= nonzero_q[0];
      end
      if (flagged_q[1]) begin
        self_count_q <= self_errors;
        word_count_q <= word_errors;
        nonzero_q[2] <= nonzero_q[1];
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      locked_q  <= 1'b0;
      good_q    <= '0;
      bad_q     <= '0;
    end else begin
      history_q <= history_d;
      locked_q  <= locked_d;
      good_q    <= good_d;
      bad_q     <= bad_d;
    end
  end

  assign locked_o = locked_q;
  // ERROR COUNT
  // A word's count adds into the low byte, whose carry goes into the high part a cycle later, before
  // the next word. The register file reads a copy taken only when no carry is pending.
  localparam int HighWidth = ErrorWidth - 8;

  logic [8:0]            errors_low_q;      // with the pending carry
  logic [HighWidth-1:0]  errors_high_q;
  logic                  saturated_q;
  logic [ErrorWidth-1:0] errors_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_low_q  <= '0;
      errors_high_q <= '0;
      saturated_q   <= 1'b0;
      errors_q      <= '0;
    end else if (clear_i) begin
      errors_low_q  <= '0;
      errors_high_q <= '0;
      saturated_q   <= 1'b0;
      errors_q      <= '0;
    end else begin
      if (check_q && locked_q) begin
        errors_low_q <= {1'b0, errors_low_q[7:0]} + 9'(word_count_q);
      end else begin
        errors_low_q[8] <= 1'b0;
      end
      if (errors_low_q[8]) begin
        if (errors_high_q == '1) saturated_q <= 1'b1;
        else                     errors_high_q <= errors_high_q + HighWidth'(1);
      end else begin
        errors_q <= saturated_q ? '1 : {errors_high_q, errors_low_q[7:0]};
      end
    end
  end

  assign errors_o = errors_q;

endmodule
