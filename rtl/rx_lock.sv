// Lock and loss-of-lock monitor on the CDR's early/late votes and the frequency word.
module rx_lock #(
  parameter int TallyChanges = 8,    // vote sign changes a lock tally needs, one in four words
  parameter int WindowWords = 128,   // loss-of-lock vote window, 1.28 us
  parameter int WindowVotes = 32,    // fewer votes in a window decide nothing
  parameter int SidedWindows = 1,    // one-sided windows in a row
  parameter int SlewWords     = 1024,  // word mean window, about 10 us
  parameter int SlewStep      = 128,   // mean move per window in word units, half an LSB, 21 to 52 ppm a us
  parameter int SlewWindows   = 3      // windows in a row moving one way, more than a tracking step takes
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  early_i,        // votes of the later set, then of the earlier
  input  logic [3:0]  late_i,
  input  logic        tally_clear_i,
  input  logic        watch_i,
  input  logic [15:0] word_i,
  output logic        balanced_o,
  output logic        one_sided_o,
  output logic        window_o,       // a vote window was judged, with one_sided_o
  output logic        slew_o
);

  localparam int WindowWidth = $clog2(WindowWords);
  localparam int SlewWidth   = $clog2(SlewWords);

  // INPUT REGISTERS
  logic [3:0]  early_q, late_q;
  logic [15:0] word_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      early_q <= '0;
      late_q  <= '0;
      word_q  <= '0;
    end else begin
      early_q <= early_i;
      late_q  <= late_i;
      word_q  <= word_i;
    end
  end

  // LOCK TALLY
  // A transition held at an edge channel by the proportional path draws votes that change sign every
  // set or two. A transition walking through the channel's window, with the path at its limit, draws
  // long runs of one sign, and as many of each sign when it walks across the channel. The earlier set
  // is judged first, then the later one against it.
  logic       sign_q, signed_q;                // last vote's sign, late high, and whether there was one
  logic [6:0] changes_q;
  logic       balanced_q;
  logic       sign_end, signed_end;
  logic [1:0] change;

  always_comb begin
    logic [1:0] early, late;
    logic       word_late, word_early, sign, signs;
    sign  = sign_q;
    signs = signed_q;
    for (int h = 0; h < 2; h++) begin
      early      = early_q[2*h +: 2];
      late       = late_q[2*h +: 2];
      word_late  = late > early;
      word_early = early > late;
      change[h]  = (early != '0 && early == late) || (signs && ((word_late && !sign) || (word_early && sign)));
      if (word_late || word_early) begin
        sign  = word_late;
        signs = 1'b1;
      end
    end
    sign_end   = sign;
    signed_end = signs;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sign_q     <= 1'b0;
      signed_q   <= 1'b0;
      changes_q  <= '0;
      balanced_q <= 1'b0;
    end else begin
      if (tally_clear_i) begin
        signed_q  <= 1'b0;
        changes_q <= '0;
      end else begin
        sign_q   <= sign_end;
        signed_q <= signed_end;
        changes_q <= (changes_q > 7'd125) ? 7'd127 : changes_q + 7'(change[0]) + 7'(change[1]);
      end
      balanced_q <= !tally_clear_i && changes_q >= 7'(TallyChanges);
    end
  end

  // ONE-SIDED WINDOW
  // A window's totals are judged over the two cycles after it ends.
  logic [WindowWidth-1:0] window_q;
  logic [WindowWidth+2:0] early_sum_q, late_sum_q;  // up to four votes a word
  logic [WindowWidth+3:0] total_q, minority_q;
  logic                   ended_q, judged_q, judged_done_q;
  logic [1:0]             sided_run_q;
  logic                   one_sided_q;
  logic                   sided;

  assign sided = total_q >= (WindowWidth+4)'(WindowVotes) && {minority_q, 3'b000} < {3'b000, total_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q    <= '0;
      early_sum_q <= '0;
      late_sum_q  <= '0;
      total_q     <= '0;
      minority_q  <= '0;
      ended_q     <= 1'b0;
      judged_q    <= 1'b0;
      judged_done_q <= 1'b0;
      sided_run_q <= '0;
      one_sided_q <= 1'b0;
    end else begin
      one_sided_q <= 1'b0;
      ended_q     <= watch_i && window_q == WindowWidth'(WindowWords - 1);
      judged_q    <= watch_i && ended_q;
      judged_done_q <= watch_i && judged_q;
      if (ended_q) begin
        total_q    <= (WindowWidth+4)'(early_sum_q) + (WindowWidth+4)'(late_sum_q);
        minority_q <= (WindowWidth+4)'((early_sum_q < late_sum_q) ? early_sum_q : late_sum_q);
      end
      if (!watch_i) begin
        sided_run_q <= '0;
      end else if (judged_q) begin
        sided_run_q <= !sided ? 2'd0 : (sided_run_q == 2'd3) ? 2'd3 : sided_run_q + 2'd1;
        one_sided_q <= sided && sided_run_q == 2'(SidedWindows - 1);
      end
      if (!watch_i || window_q == WindowWidth'(WindowWords - 1)) begin
        window_q <= '0;
      end else begin
        window_q <= window_q + WindowWidth'(1);
      end
      if (!watch_i || ended_q) begin
        early_sum_q <= '0;
        late_sum_q  <= '0;
      end else begin
        early_sum_q <= early_sum_q + (WindowWidth+3)'(early_q[1:0]) + (WindowWidth+3)'(early_q[3:2]);
        late_sum_q  <= late_sum_q + (WindowWidth+3)'(late_q[1:0]) + (WindowWidth+3)'(late_q[3:2]);
      end
    end
  end

  // WORD SLEW
  // The votes move the word by one either way, so its mean over a window is compared with the last
  // window's. A step in the data rate moves the mean in one or two windows; a dead input keeps moving
  // it. The sum is kept as a low half and a high half that takes the low half's carry a cycle late,
  // and the window's total is joined, offset and compared over the three cycles after it ends.
  localparam int SumWidth  = SlewWidth + 16;
  localparam int LowWidth  = 16;
  localparam int HighWidth = SumWidth - LowWidth;
  localparam logic [SumWidth-1:0] SlewMargin = SumWidth'(SlewWords * SlewStep);

  logic [SlewWidth-1:0] slew_window_q;
  logic [LowWidth:0]    slew_low_q, slew_end_low_q;        // with the carry out
  logic [HighWidth-1:0] slew_high_q, slew_end_high_q;
  logic [SumWidth-1:0]  slew_total_q, slew_total_plus_q;   // this window, and with the margin added
  logic [SumWidth-1:0]  slew_last_q, slew_last_plus_q;     // the window before
  logic                 slew_ended_q, slew_joined_q, slew_offset_q;
  logic                 slew_valid_q;
  logic [1:0]           slew_run_q;
  logic                 slew_up_q;
  logic                 slew_q;
  logic                 moved_up, moved_down;

  assign moved_up   = slew_total_q > slew_last_plus_q;
  assign moved_down = slew_total_plus_q < slew_last_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slew_window_q     <= '0;
      slew_low_q        <= '0;
      slew_high_q       <= '0;
      slew_end_low_q    <= '0;
      slew_end_high_q   <= '0;
      slew_total_q      <= '0;
      slew_total_plus_q <= '0;
      slew_last_q       <= '0;
      slew_last_plus_q  <= '0;
      slew_ended_q      <= 1'b0;
      slew_joined_q     <= 1'b0;
      slew_offset_q     <= 1'b0;
      slew_valid_q      <= 1'b0;
      slew_run_q        <= '0;
      slew_up_q         <= 1'b0;
      slew_q            <= 1'b0;
    end else begin
      slew_q        <= 1'b0;
      slew_ended_q  <= 1'b0;
      slew_joined_q <= 1'b0;
      slew_offset_q <= 1'b0;
      if (!watch_i) begin
        slew_window_q <= '0;
        slew_low_q    <= '0;
        slew_high_q   <= '0;
        slew_valid_q  <= 1'b0;
        slew_run_q    <= '0;
      end else begin
        if (slew_window_q == SlewWidth'(SlewWords - 1)) begin
          slew_window_q   <= '0;
          slew_low_q      <= '0;
          slew_high_q     <= '0;
          slew_end_low_q  <= (LowWidth+1)'(slew_low_q[LowWidth-1:0]) + (LowWidth+1)'(word_q);
          slew_end_high_q <= slew_high_q + HighWidth'(slew_low_q[LowWidth]);
          slew_ended_q    <= 1'b1;
        end else begin
          slew_window_q <= slew_window_q + SlewWidth'(1);
          slew_low_q    <= (LowWidth+1)'(slew_low_q[LowWidth-1:0]) + (LowWidth+1)'(word_q);
          slew_high_q   <= slew_high_q + HighWidth'(slew_low_q[LowWidth]);
        end

        if (slew_ended_q) begin
          slew_total_q  <= {slew_end_high_q + HighWidth'(slew_end_low_q[LowWidth]), slew_end_low_q[LowWidth-1:0]};
          slew_joined_q <= 1'b1;
        end

        if (slew_joined_q) begin
          slew_total_plus_q <= slew_total_q + SlewMargin;
          slew_offset_q     <= 1'b1;
        end

        if (slew_offset_q) begin
          slew_last_q      <= slew_total_q;
          slew_last_plus_q <= slew_total_plus_q;
          slew_valid_q     <= 1'b1;
          if (slew_valid_q && (moved_up || moved_down)) begin
            slew_up_q  <= moved_up;
            slew_run_q <= (slew_run_q != '0 && slew_up_q != moved_up) ? 2'd1 :
                          (slew_run_q == 2'd3) ? 2'd3 : slew_run_q + 2'd1;
            slew_q     <= (slew_run_q == 2'(SlewWindows - 1)) && (slew_up_q == moved_up);
          end else begin
            slew_run_q <= '0;
          end
        end
      end
    end
  end

  assign balanced_o  = balanced_q;
  assign one_sided_o = one_sided_q;
  assign window_o    = judged_done_q;
  assign slew_o      = slew_q;

endmodule
