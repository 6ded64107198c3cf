// Successive-approximation offset trim of all eighteen channels in parallel.
module rx_trim #(
  parameter int SettleCycles = 6,   // DAC, amplifier, retimer and capture latency before decisions count, 60 ns
  parameter int VoteWords    = 8    // words in each majority, two decisions a word
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [35:0] decisions_i,       // {later, earlier} sets of the demux's word
  input  logic        write_i,           // register write of one channel's code
  input  logic [4:0]  write_channel_i,
  input  logic [4:0]  write_code_i,
  input  logic        write_override_i,
  output logic [89:0] codes_o,
  output logic [17:0] override_o,
  output logic [17:0] fail_o,
  output logic        busy_o,
  output logic        done_o
);

  localparam int Votes      = 2 * VoteWords;
  localparam int CountWidth = $clog2(Votes + 1);
  localparam int WaitWidth  = $clog2(SettleCycles + VoteWords + 1);
  localparam logic [4:0] CodeMid = 5'd16;

  logic [89:0]                 codes_q, codes_d;
  logic [17:0]                 override_q, override_d;
  logic [17:0]                 fail_q, fail_d;
  logic                        busy_q, busy_d;
  logic                        done_q, done_d;
  logic                        ending_q, ending_d;
  logic                        partial_q, partial_d;  // cut short, with its decided bits kept
  logic [2:0]                  bit_q, bit_d;       // code bit under test
  logic [WaitWidth-1:0]        cycle_q, cycle_d;   // cycles since the code changed
  logic [18*CountWidth-1:0]    ones_q, ones_d;     // decisions of 1 in the majority
  logic                        counting, deciding;
  logic [35:0]                 decisions_q;        // registered, the settling wait covers the cycle

  assign counting = busy_q && (cycle_q >= WaitWidth'(SettleCycles));
  assign deciding = busy_q && (cycle_q == WaitWidth'(SettleCycles + VoteWords - 1));

  always_comb begin
    codes_d    = codes_q;
    override_d = override_q;
    fail_d     = fail_q;
    busy_d     = busy_q;
    done_d     = 1'b0;
    ending_d   = 1'b0;
    partial_d  = partial_q;
    bit_d      = bit_q;
    cycle_d    = cycle_q;
    ones_d     = ones_q;

    // SEARCH
    // An abort keeps the bits decided so far and the trial bit, so a later start resumes there.
    if (abort_i) begin
      busy_d    = 1'b0;
      partial_d = busy_q || partial_q;
      cycle_d   = '0;
      ones_d    = '0;
    end else if (start_i && partial_q) begin
      busy_d    = 1'b1;
      partial_d = 1'b0;
      cycle_d   = '0;
      ones_d    = '0;
    end else if (start_i) begin
      busy_d  = 1'b1;
      bit_d   = 3'd4;
      cycle_d = '0;
      ones_d  = '0;
      for (int k = 0; k < 18; k++) begin
        if (!override_q[k]) begin
          codes_d[5*k +: 5] = CodeMid;
          fail_d[k] = 1'b0;
        end
      end
    end else if (busy_q) begin
      cycle_d = cycle_q + WaitWidth'(1);

      if (counting) begin
        for (int k = 0; k < 18; k++) begin
          ones_d[CountWidth*k +: CountWidth] = ones_q[CountWidth*k +: CountWidth] + CountWidth'(decisions_q[k])
                                               + CountWidth'(decisions_q[18 + k]);
        end
      end

      // A decision of 1 at zero input means the code is too high, so the bit under test is cleared. The
      // majority is strict, so a tie of eight keeps the bit.
      if (deciding) begin
        cycle_d = '0;
        ones_d  = '0;
        for (int k = 0; k < 18; k++) begin
          if (!override_q[k]) begin
            if (ones_q[CountWidth*k +: CountWidth] + CountWidth'(decisions_q[k]) + CountWidth'(decisions_q[18 + k])
                > CountWidth'(Votes / 2)) begin
              codes_d[5*k + bit_q] = 1'b0;
            end
            if (bit_q != 3'd0) begin
              codes_d[5*k + bit_q - 1] = 1'b1;
            end
          end
        end
        if (bit_q == 3'd0) begin
          busy_d   = 1'b0;
          ending_d = 1'b1;
        end else begin
          bit_d = bit_q - 3'd1;
        end
      end
    end

    // The failures are judged on the final codes in the cycle after the last bit.
    if (ending_q) begin
      done_d = 1'b1;
      for (int k = 0; k < 18; k++) begin
        if (!override_q[k]) begin
          fail_d[k] = (codes_q[5*k +: 5] == 5'd0) || (codes_q[5*k +: 5] == 5'd31);
        end
      end
    end

    // REGISTER OVERRIDE
    if (write_i && write_channel_i < 5'd18) begin
      override_d[write_channel_i] = write_override_i;
      if (write_override_i) begin
        codes_d[5*write_channel_i +: 5] = write_code_i;
        fail_d[write_channel_i] = 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      decisions_q <= '0;
      codes_q    <= {18{CodeMid}};
      override_q <= '0;
      fail_q     <= '0;
      busy_q     <= 1'b0;
      done_q     <= 1'b0;
      ending_q   <= 1'b0;
      partial_q  <= 1'b0;
      bit_q      <= 3'd4;
      cycle_q    <= '0;
      ones_q     <= '0;
    end else begin
      decisions_q <= decisions_i;
      codes_q    <= codes_d;
      override_q <= override_d;
      fail_q     <= fail_d;
      busy_q     <= busy_d;
      done_q     <= done_d;
      ending_q   <= ending_d;
      partial_q  <= partial_d;
      bit_q      <= bit_d;
      cycle_q    <= cycle_d;
      ones_q     <= ones_d;
    end
  end

  assign codes_o    = codes_q;
  assign override_o = override_q;
  assign fail_o     = fail_q;
  assign busy_o     = busy_q;
  assign done_o     = done_q;

endmodule
