// Start-up sequencer and owner of the ring codes.
module rx_sequencer #(
  parameter int StartCycles       = 8,     // after reset, before the first state decision
  parameter int RingRequestCycles = 2,     // ring_req high time
  parameter int RingSettleCycles  = 32,    // after the ring reset pulse
  parameter int SettleCycles      = 8,     // after a code change, before measuring
  parameter int CheckPeriods      = 8,     // pattern periods in the ring mode check
  parameter int CoarsePeriods     = 64,    // in each coarse measurement, 1/2048 a sample
  parameter int FinePeriods       = 256,   // in each long fine measurement, 1/8192 a sample
  parameter int FineShortPeriods  = 64,    // in each of the first fine measurements, 1/2048 a sample
  parameter int FineShortPasses   = 3,
  parameter int CoarseTolerance   = 6,     // half a coarse step, in 1/2048
  parameter int CoarseShift       = 6,     // error over 64 is the coarse step in codes, because the ring steps up to 4% a code near code 0 at fast
  parameter int CoarseMaxSteps    = 16,
  parameter int FineGain          = 304,   // error times 304/8 is the word step, a loop gain of 0.5 to 1.3 for LSBs of 425 to 1075 ppm
  parameter int FineShift         = 3,     // two less on a short pass, whose count is four times as large
  parameter int FineTolerance     = 38,    // the word step of one long-pass count (122 ppm)
  parameter int FinePasses        = 6,
  parameter int FineLow           = 'h1000,  // fine set outside FineLow..FineHigh repeats the coarse search
  parameter int FineHigh          = 'hef00,
  parameter int ParkOffset        = 'h0333,  // 3.2 LSBs, about 3400 ppm at the fast corner
  parameter int LockWords         = 32,
  parameter int AlignSkipWords    = 4,     // the slip reaches the word three cycles after it is set
  parameter int AlignWords        = 4,
  parameter int TrimTimeout       = 1024,
  parameter int CheckTimeout      = 512,
  parameter int CoarseTimeout     = 2048,
  parameter int FineTimeout       = 2048,
  parameter int ParkTimeout       = 1024,
  parameter int LockTimeout       = 512,
  parameter int AlignTimeout      = 256,
  parameter int AcquireTimeout    = 2048,  // coarse search to lock, 20 us
  parameter int RelockWindows     = 4,     // good vote windows in a row for a relock on data, 5 us
  parameter int RelockBound       = 'h0333,  // the integral path's reach from the kept mean word, 3.2 LSBs
  parameter int RelockTimeout     = 2048,  // one attempt, 20 us, then the wait
  parameter int RetryWindows      = 16,    // activity windows between attempts in the wait, 20 us
  parameter int TimerWidth        = 13,
  parameter int CountWidth        = 8,
  parameter int ErrorWidth        = 18
) (
  input  logic                         clk_i,
  input  logic                         rst_ni,
  input  logic                         idle_i,
  input  logic                         mode_flag_i,
  input  logic                         restart_i,
  input  logic [5:0]                   coarse_start_i,
  input  logic                         single_i,          // one transition in each half of the word
  input  logic                         same_i,            // at the same place in both
  input  logic                         at_edge_i,         // and that place is E0 or E1
  input  logic [3:0]                   first_i,
  input  logic                         rise_i,
  input  logic [4:0]                   rise_pos_i,
  output logic                         measure_start_o,
  output logic                         measure_abort_o,
  output logic [8:0]                   measure_periods_o,
  input  logic                         measure_done_i,
  input  logic                         measure_bad_i,
  input  logic                         measure_noise_i,   // the void came from no ring rate at all
  input  logic signed [ErrorWidth-1:0] measure_error_i,
  output logic                         trim_start_o,
  output logic                         trim_abort_o,
  input  logic                         trim_done_i,
  input  logic [31:0]                  word_i,
  output logic [4:0]                   slip_o,
  output logic                         valid_o,
  input  logic signed [3:0]            net_i,             // net late votes of a word, one integral step each
  input  logic                         active_i,
  input  logic                         activity_end_i,    // active_i has just judged a whole window
  input  logic                         balanced_i,
  input  logic                         one_sided_i,
  input  logic                         window_i,          // a vote window was judged
  input  logic                         clean_i,           // with activity_end_i: the window's edge quality count stayed under rx_integral's threshold
  input  logic                         quality_hit_i,     // the window in progress has reached rx_integral's edge quality threshold
  input  logic [15:0]                  mean_i,            // mean word of a window that held lock, to restore
  output logic                         mean_keep_o,       // with activity_end_i: this window held lock with clean edges
  output logic                         mean_load_o,       // lock declared on the training pattern or on data
  input  logic                         slew_i,
  output logic                         tally_clear_o,
  output logic                         watch_o,           // locked or relocking, for the lock monitor
  output logic                         ring_req_o,
  output logic [5:0]                   coarse_o,
  output logic [15:0]                  word_o,            // frequency word, fine code and 8 fraction bits
  output logic [3:0]                   state_o,
  output logic                         locked_o,
  output logic                         frozen_o,
  output logic                         trim_skipped_o,
  output logic                         mode_seen_o,
  output logic                         timeout_seen_o,
  output logic [3:0]                   timeout_state_o,
  output logic [7:0]                   restarts_o,
  output logic                         coarse_end_o,
  output logic                         word_end_o,
  output logic                         acquire_fired_o,
  output logic                         train_req_o,
  output logic                         stale_o,
  output logic [15:0]                  last_error_o
);

  typedef enum logic [3:0] {
    StReset     = 4'd0,
    StTrim      = 4'd1,
    StRingCheck = 4'd2,
    StCoarse    = 4'd3,
    StFine      = 4'd4,
    StPark      = 4'd5,
    StLock      = 4'd6,
    StAlign     = 4'd7,
    StData      = 4'd8,
    StRingPulse = 4'd9,
    StHold      = 4'd10,
    StRelock    = 4'd11,
    StWait      = 4'd12
  } state_e;

  localparam logic [15:0] FineMid       = 16'h8000;
  localparam logic [15:0] WordMax       = 16'hff00;  // the modulator never needs code 256
  localparam int          WaitWidth     = $clog2(SettleCycles + 1);
  localparam int          PassWidth     = $clog2(CoarseMaxSteps + FinePasses + 1);
  localparam logic [31:0] AlignPattern  = 32'h0000_ffff;
  localparam logic [5:0]  CheckCode     = 6'd32;  // the ring mode check's code, whatever the start code
  localparam int          HarmonicLimit = CheckPeriods * 32;  // an error above +100%, because code 32 runs up to 70% fast at fast and -40 C

  // STATE
  state_e                  state_q, state_d, resume_q, resume_d;
  logic [TimerWidth-1:0]   timer_q, timer_d;
  logic [WaitWidth-1:0]    wait_q, wait_d;
  logic                    armed_q, armed_d;
  logic [PassWidth-1:0]    passes_q, passes_d;
  logic [CountWidth-1:0]   count_q, count_d;
  logic                    move_unit_q, move_unit_d;  // last coarse move was one code
  logic                    move_up_q, move_up_d;

  // CODES
  logic [5:0]              coarse_q, coarse_d;
  logic [15:0]             word_q, word_d;
  logic [15:0]             base_q, base_d;       // word the park offset returns to
  logic                    offset_q, offset_d;
  logic [1:0]              reparks_q, reparks_d;  // parks again from the lock check since the fine set
  logic [15:0]             bound_low_q, bound_low_d, bound_high_q, bound_high_d;
  logic                    coarse_valid_q, coarse_valid_d;

  // LOCK AND ALIGNMENT
  logic [3:0]              lock_position_q, lock_position_d;
  logic                    locked_q, locked_d;
  logic [4:0]              slip_q, slip_d;
  logic                    aligned_q, aligned_d;
  logic [2:0]              skip_q, skip_d;

  // RING REQUEST AND FLAGS
  logic                    ring_req_q, ring_req_d;
  logic                    trim_skipped_q, trim_skipped_d;
  logic                    mode_seen_q, mode_seen_d;
  logic                    timeout_seen_q, timeout_seen_d;
  logic [3:0]              timeout_state_q, timeout_state_d;
  logic [7:0]              restarts_q;
  logic                    restarted_q, restarted_d;   // counted a cycle later, out of the next-state logic
  logic                    coarse_end_q, coarse_end_d;
  logic [15:0]             last_error_q, last_error_d;

  logic                    measuring, result, timeout, discard, integral_enable, word_end;
  logic                    measure_start_d, trim_start_d, trim_abort_d;
  logic                    measure_start_q, trim_start_q, trim_abort_q, measure_abort_q;
  logic                    timeout_hit_q, lost_q;   // a cycle late, to keep the compares out of the next-state logic
  logic                    word_end_q;           // the loss is the word at its end, a cycle late
  logic                    quiet_armed_q;        // a whole activity window has started since lock
  logic                    locked_window_q;      // the activity window in progress has held lock throughout
  logic                    dirty_q;              // an edge quality hit since the last vote window was judged
  logic                    retry_q, retry_d;     // the wait may try the relock on data again
  logic                    quiet_seen_q, quiet_seen_d;  // the wait has seen a window without edge transitions
  logic                    train_req_q, train_req_d;    // status: a relock on data failed, the training pattern is wanted
  logic                    stale_q, stale_d;            // status: lock came back on data, the word alignment may be off
  logic                    pattern_word_q;       // training word match, a cycle late
  logic                    entering_q;           // first cycle in a new state, when its counters clear
  logic [TimerWidth-1:0]   timeout_cycles;
  logic                    timed;
  logic                    fine_short;           // an early fine pass, measured over fewer periods
  logic                    step_valid, step_bad, fast, harmonic, error_small, fine_outside;
  logic [5:0]              coarse_step;
  logic [15:0]             word_step, word_next;
  logic [15:0]             step_error;
  logic                    at_edge_channel, walk_up;
  logic                    void_result, lock_lost;
  logic                    relock_restore;       // the word and the relock bounds from the kept mean
  logic                    in_lock, lock_rise_q;

  // ACQUISITION TIMER
  logic [TimerWidth-1:0]   acquire_q;
  logic                    acquiring, acquire_hit_q, acquire_fire;
  logic                    acquire_fired_q, acquire_fired_d;

  // MEASUREMENT ARITHMETIC
  // A result is needed every 8 periods at most, so its arithmetic takes six cycles of its own.
  assign fine_short = passes_q < PassWidth'(FineShortPasses);

  rx_step #(
    .ErrorWidth      (ErrorWidth),
    .HarmonicLimit   (HarmonicLimit),
    .CoarseTolerance (CoarseTolerance),
    .CoarseShift     (CoarseShift),
    .FineGain        (FineGain),
    .FineShift       (FineShift),
    .FineLow         (FineLow),
    .FineHigh        (FineHigh)
  ) u_step (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .abort_i        (measure_abort_q),
    .done_i         (measure_done_i),
    .bad_i          (measure_bad_i),
    .error_i        (measure_error_i),
    .short_i        (fine_short),
    .word_i         (word_q),
    .valid_o        (step_valid),
    .bad_o          (step_bad),
    .fast_o         (fast),
    .harmonic_o     (harmonic),
    .small_o        (error_small),
    .coarse_step_o  (coarse_step),
    .word_step_o    (word_step),
    .word_next_o    (word_next),
    .fine_outside_o (fine_outside),
    .error_o        (step_error)
  );

  // The relock and the wait measure too: a valid run length is the training pattern, which neither
  // data nor a dead or stuck input gives (a run under 8 samples or no rise voids it).
  assign measuring   = (state_q == StRingCheck) || (state_q == StCoarse) || (state_q == StFine) ||
                       (state_q == StRelock) || (state_q == StWait);
  assign result      = measuring && armed_q && step_valid && !step_bad;
  assign void_result = measuring && armed_q && step_valid && step_bad;

  // Position 0 is E1 and position 8 is E0
  assign at_edge_channel = at_edge_i;
  assign walk_up         = first_i[2];

  // The period count leaves from a flop. It changes only with the state or the pass, at least the
  // settling wait before the next measurement starts.
  logic [8:0] periods_d, periods_q;

  always_comb begin
    case (state_q)
      StRingCheck: periods_d = 9'(CheckPeriods);
      StRelock:    periods_d = 9'(CheckPeriods);
      StWait:      periods_d = 9'(CheckPeriods);
      StCoarse:    periods_d = 9'(CoarsePeriods);
      default:     periods_d = fine_short ? 9'(FineShortPeriods) : 9'(FinePeriods);
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) periods_q <= 9'(CheckPeriods);
    else         periods_q <= periods_d;
  end

  assign measure_periods_o = periods_q;

  // TIME-OUTS
  always_comb begin
    timed = 1'b1;
    case (state_q)
      StTrim:      timeout_cycles = TimerWidth'(TrimTimeout);
      StRingCheck: timeout_cycles = TimerWidth'(CheckTimeout);
      StCoarse:    timeout_cycles = TimerWidth'(CoarseTimeout);
      StFine:      timeout_cycles = TimerWidth'(FineTimeout);
      StPark:      timeout_cycles = TimerWidth'(ParkTimeout);
      StLock:      timeout_cycles = TimerWidth'(LockTimeout);
      StAlign:     timeout_cycles = TimerWidth'(AlignTimeout);
      StRelock:    timeout_cycles = TimerWidth'(RelockTimeout);
      default: begin
        timeout_cycles = '0;
        timed          = 1'b0;
      end
    endcase
  end

  // A time-out registered in the last cycle of a state is dropped on entry to the next.
  assign timeout = timeout_hit_q && !entering_q;

  // The acquisition timer runs from the coarse search to lock and no state entry clears it, because a
  // loop between the coarse search and the fine set restarts each state's own time-out. Idle, a ring
  // pulse and lock clear it.
  assign acquiring    = state_q == StCoarse || state_q == StFine || state_q == StPark || state_q == StLock ||
                        (state_q == StRingCheck && acquire_q != '0);
  assign acquire_fire = acquire_hit_q && acquiring;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acquire_q     <= '0;
      acquire_hit_q <= 1'b0;
    end else begin
      acquire_q     <= (!acquiring || idle_i || locked_q || acquire_fire) ? '0 : acquire_q + TimerWidth'(1);
      acquire_hit_q <= acquiring && acquire_q == TimerWidth'(AcquireTimeout - 1);
    end
  end

  // INTEGRAL PATH
  // Idle or a quiet edge pair would run the word away, so the integral path holds instead. It
  // already runs in the lock check, where a residual error past the proportional path's hold walks
  // the transition slowly through the edge channel's window.
  assign integral_enable = ((locked_q && ((state_q == StAlign) || (state_q == StData))) ||
                            ((state_q == StLock || state_q == StRelock) && wait_q == '0)) && !idle_i && active_i;

  // Each net vote moves the word by one, within the whole range or, in the relock, within the bound.
  logic signed [17:0] word_stepped;
  logic [15:0]        word_floor, word_ceiling, integral_word;

  assign word_floor    = (state_q == StRelock) ? bound_low_q : 16'h0000;
  assign word_ceiling  = (state_q == StRelock) ? bound_high_q : WordMax;
  assign word_stepped  = $signed({2'b00, word_q}) + 18'(net_i);
  assign integral_word = (word_stepped < $signed({2'b00, word_floor}))   ? word_floor :
                         (word_stepped > $signed({2'b00, word_ceiling})) ? word_ceiling : word_stepped[15:0];

  assign word_end = (word_q == 16'h0000) || (word_q == WordMax);

  // LOSS OF LOCK
  assign in_lock   = locked_q && ((state_q == StAlign) || (state_q == StData));
  assign lock_lost = in_lock && lost_q;

  // KEPT MEAN WORD
  // rx_mean keeps the mean word of each activity window that held lock throughout with clean edges,
  // and starts again from the word whenever lock is declared.
  assign mean_keep_o = activity_end_i && locked_window_q && in_lock && clean_i && active_i;
  assign mean_load_o = lock_rise_q;

  // NEXT STATE
  always_comb begin
    state_d         = state_q;
    resume_d        = resume_q;
    wait_d          = wait_q;
    armed_d         = armed_q;
    passes_d        = passes_q;
    count_d         = count_q;
    move_unit_d     = move_unit_q;
    move_up_d       = move_up_q;
    coarse_d        = coarse_q;
    word_d          = word_q;
    base_d          = base_q;
    offset_d        = offset_q;
    reparks_d       = reparks_q;
    retry_d         = retry_q;
    quiet_seen_d    = quiet_seen_q;
    stale_d         = stale_q;
    relock_restore  = 1'b0;
    bound_low_d     = bound_low_q;
    bound_high_d    = bound_high_q;
    coarse_valid_d  = coarse_valid_q;
    lock_position_d = lock_position_q;
    locked_d        = locked_q;
    slip_d          = slip_q;
    aligned_d       = aligned_q;
    skip_d          = skip_q;
    ring_req_d      = 1'b0;
    trim_skipped_d  = trim_skipped_q;
    mode_seen_d     = mode_seen_q;
    timeout_seen_d  = timeout_seen_q;
    timeout_state_d = timeout_state_q;
    restarted_d     = 1'b0;
    acquire_fired_d = acquire_fired_q;
    coarse_end_d    = coarse_end_q;
    last_error_d    = last_error_q;
    measure_start_d = 1'b0;
    trim_start_d    = 1'b0;
    trim_abort_d    = 1'b0;
    discard         = 1'b0;

    // STATE ENTRY
    // Counters clear in the first cycle of a state, from a registered flag, and the state acts from the next.
    if (entering_q) begin
      wait_d     = WaitWidth'(SettleCycles);
      armed_d    = 1'b0;
      count_d    = '0;
      offset_d   = 1'b0;
      aligned_d  = 1'b0;
      skip_d     = '0;
      passes_d   = '0;
      quiet_seen_d = 1'b0;
      ring_req_d = ring_req_q;
    end else begin

      // Shared measurement steps
      if (measuring) begin
        if (wait_q != '0) begin
          wait_d = wait_q - WaitWidth'(1);
        end else if (!armed_q) begin
          measure_start_d = 1'b1;
          armed_d = 1'b1;
        end else if (step_valid) begin
          armed_d = 1'b0;
        end
      end

      if (result) last_error_d = step_error;

      case (state_q)
        StReset: begin
          if (timer_q == TimerWidth'(StartCycles - 1)) begin
            if (idle_i) begin
              state_d      = StTrim;
              trim_start_d = 1'b1;
            end else begin
              state_d        = StRingCheck;
              trim_skipped_d = 1'b1;
            end
          end
        end

        // OFFSET TRIM
        StTrim: begin
          if (!idle_i) begin
            trim_abort_d   = 1'b1;
            trim_skipped_d = 1'b1;
            state_d        = StRingCheck;
            if (resume_q == StHold) state_d = StHold;
          end else if (trim_done_i) begin
            trim_skipped_d = 1'b0;
            state_d        = StRingCheck;
            if (resume_q == StHold) state_d = StHold;
          end
        end

        // RING MODE CHECK
        // The check runs at CheckCode, because at fast and -40 C the fundamental passes +100% above about
        // code 50. The coarse search then starts from the start code. A void check is a ring more than half
        // slow or no pattern at all, never a harmonic mode.
        StRingCheck: begin
          if (void_result) begin
            state_d      = StCoarse;
            coarse_d     = coarse_start_i;
            word_d       = FineMid;
            move_unit_d  = 1'b0;
            coarse_end_d = 1'b0;
          end else if (result) begin
            if (harmonic) begin
              mode_seen_d = 1'b1;
              resume_d    = StRingCheck;
              state_d     = StRingPulse;
              ring_req_d  = 1'b1;
              restarted_d = 1'b1;
              discard     = 1'b1;
            end else begin
              state_d      = StCoarse;
              coarse_d     = coarse_start_i;
              word_d       = FineMid;
              move_unit_d  = 1'b0;
              coarse_end_d = 1'b0;
            end
          end
        end

        // COARSE SEARCH
        // No valid run means a ring more than half slow, so the code steps up by 8 rather than
        // repeating a measurement that can never succeed. A run under 4 samples comes from no ring
        // rate on the training pattern (the slowest ring gives 6.7), so that void is measured again
        // at the same code, and data or noise on the input cannot carry the code to 63.
        StCoarse: begin
          if (void_result && measure_noise_i) begin
            wait_d   = WaitWidth'(SettleCycles);
          end else if (void_result) begin
            coarse_d = (coarse_q > 6'd55) ? 6'd63 : coarse_q + 6'd8;
            passes_d = passes_q + PassWidth'(passes_q != PassWidth'(CoarseMaxSteps - 1));
            wait_d   = WaitWidth'(SettleCycles);
          end else if (result) begin
            if (error_small) begin
              state_d        = StFine;
              coarse_valid_d = 1'b1;
              passes_d       = '0;
            end else if (fast ? (coarse_q == 6'd0) : (coarse_q == 6'd63)) begin
              state_d        = StFine;
              coarse_valid_d = 1'b1;
              coarse_end_d   = 1'b1;
              passes_d       = '0;
            end else if ((coarse_step == 6'd1 && move_unit_q && move_up_q == fast) ||
                         passes_q == PassWidth'(CoarseMaxSteps - 1)) begin
              // One code either way is as close as the coarse DAC gets.
              state_d        = StFine;
              coarse_valid_d = 1'b1;
              passes_d       = '0;
            end else begin
              if (fast) begin
                coarse_d = (coarse_q > coarse_step) ? coarse_q - coarse_step : 6'd0;
              end else begin
                coarse_d = (7'(coarse_q) + 7'(coarse_step) > 7'd63) ? 6'd63 : coarse_q + coarse_step;
              end
              move_unit_d = coarse_step == 6'd1;
              move_up_d   = !fast;
              passes_d = passes_q + PassWidth'(1);
              wait_d   = WaitWidth'(SettleCycles);
            end
          end
        end

        // FINE SET
        StFine: begin
          if (result) begin
            if (fine_outside) begin
              state_d        = StCoarse;
              coarse_valid_d = 1'b0;
              word_d         = FineMid;
              move_unit_d    = 1'b0;
            end else begin
              word_d = word_next;
              if ((!fine_short && word_step <= 16'(FineTolerance)) || passes_q == PassWidth'(FinePasses - 1)) begin
                state_d = StPark;
                base_d  = word_next;
              end else begin
                passes_d = passes_q + PassWidth'(1);
                wait_d   = WaitWidth'(SettleCycles);
              end
            end
          end
        end

        // PARK THE TRANSITION ON E0 OR E1
        // The loop has no votes unless the pattern's transition falls at an edge channel, so a
        // transition between them is walked there by a word offset. The offset is removed on the first
        // word that shows the transition at an edge channel, because the restore reaches the ring about
        // 8 periods later and the offset's walk of up to 0.11 UI a word must not carry it past the channel.
        StPark: begin
          if (wait_q != '0) begin
            wait_d = wait_q - WaitWidth'(1);
          end else if (single_i && same_i) begin
            if (at_edge_channel) begin
              word_d  = base_q;
              state_d = StLock;
            end else if (!offset_q) begin
              offset_d = 1'b1;
              if (walk_up) word_d = (base_q > WordMax - 16'(ParkOffset)) ? WordMax : base_q + 16'(ParkOffset);
              else         word_d = (base_q < 16'(ParkOffset)) ? 16'h0000 : base_q - 16'(ParkOffset);
            end
          end
        end

        // LOCK CHECK
        StLock: begin
          if (wait_q != '0) begin
            wait_d = wait_q - WaitWidth'(1);
          end else if (single_i && same_i && at_edge_channel &&
                       (count_q == '0 || first_i == lock_position_q)) begin
            lock_position_d = first_i;
            if (count_q == CountWidth'(LockWords - 1)) begin
              if (balanced_i) begin
                locked_d = 1'b1;
                state_d  = StAlign;
              end else begin
                count_d = '0;
              end
            end else begin
              count_d = count_q + CountWidth'(1);
            end
          end else if (single_i) begin
            // Walked out of the edge channel's window, so it is parked again from the present word.
            // A ring still drifting walks out every time, so the third exit measures again.
            if (reparks_q == 2'd2) begin
              state_d   = StFine;
              reparks_d = '0;
            end else begin
              state_d   = StPark;
              base_d    = word_q;
              reparks_d = reparks_q + 2'd1;
            end
          end else begin
            count_d = '0;
          end
        end

        // WORD ALIGNMENT
        StAlign: begin
          if (!aligned_q) begin
            if (rise_i) begin
              slip_d    = rise_pos_i;
              aligned_d = 1'b1;
              skip_d    = 3'(AlignSkipWords);
              count_d   = '0;
            end
          end else begin
            if (skip_q != '0) begin
              skip_d = skip_q - 3'd1;
            end else if (pattern_word_q) begin
              if (count_q == CountWidth'(AlignWords - 1)) begin
                state_d = StData;
                stale_d = 1'b0;
              end else begin
                count_d = count_q + CountWidth'(1);
              end
            end else begin
              aligned_d = 1'b0;
            end
          end
        end

        StData: ;

        // RELOCK ON DATA
        // Nothing makes the host send the training pattern again short of an idle, so after a loss the
        // mean word of a window that held lock is restored and the integral path, held within a bound
        // of it, pulls in on the data. Good vote windows in a row declare lock again: each with at
        // least 12 edge transitions, votes that change sign, no one-sided verdict and no edge quality
        // hit, so a ring that slips is not taken back. The word alignment is not known after a relock
        // on data, so it sets the stale status bit. The time-out goes to the wait, and the training
        // pattern, when the run-length counter finds it, to the fine set.
        StRelock: begin
          if (result) begin
            state_d  = StFine;
            passes_d = '0;
          end else if (wait_q != '0) begin
            wait_d = wait_q - WaitWidth'(1);
          end else if (window_i) begin
            if (balanced_i && active_i && !one_sided_i && !dirty_q && !quality_hit_i) begin
              if (count_q == CountWidth'(RelockWindows - 1)) begin
                locked_d = 1'b1;
                state_d  = StData;
                stale_d  = 1'b1;
              end else begin
                count_d = count_q + CountWidth'(1);
              end
            end else begin
              count_d = '0;
            end
          end
        end

        // WAIT FOR DATA OR TRAINING
        // A failed relock waits here with the ring at the restored codes and the training status bit
        // set. It tries the relock again when a window shows data (transitions, clean edges) after a
        // window without transitions, and otherwise every 16 windows, unless the word had reached its
        // end, which the restored word cannot hold. It never asks for a ring pulse, and the training
        // pattern, when the run-length counter finds it, goes to the fine set.
        StWait: begin
          if (result) begin
            state_d  = StFine;
            passes_d = '0;
          end else if (activity_end_i) begin
            if (retry_q && ((quiet_seen_q && active_i && clean_i) || count_q == CountWidth'(RetryWindows - 1))) begin
              state_d        = StRelock;
              relock_restore = 1'b1;
            end else begin
              count_d      = (count_q == CountWidth'(RetryWindows - 1)) ? count_q : count_q + CountWidth'(1);
              quiet_seen_d = quiet_seen_q || !active_i;
            end
          end
        end

        // RING RESET REQUEST
        StRingPulse: begin
          if (timer_q < TimerWidth'(RingRequestCycles - 1)) begin
            ring_req_d = 1'b1;
          end
          if (timer_q == TimerWidth'(RingRequestCycles + RingSettleCycles - 1)) begin
            state_d = resume_q;
          end
        end

        // A trim that an earlier idle cut short resumes here with its decided bits.
        StHold: begin
          if (trim_skipped_q && idle_i) begin
            state_d      = StTrim;
            resume_d     = StHold;
            trim_start_d = 1'b1;
          end else if (!idle_i) begin
            if (coarse_valid_q) begin
              state_d  = StFine;
              passes_d = '0;
            end else begin
              state_d  = StRingCheck;
              coarse_d = CheckCode;
            end
          end
        end

        default: begin
          state_d = StRingCheck;
          discard = 1'b1;
        end
      endcase
    end

    // INTEGRAL STEPS
    if (integral_enable) word_d = integral_word;

    // LOSS OF LOCK
    // Every loss restores the mean word of a window that held lock and tries the relock on data, except
    // a word at its end, which waits for the training pattern or idle. word_valid stays low until lock
    // is declared again.
    if (lock_lost) begin
      locked_d       = 1'b0;
      relock_restore = 1'b1;
      retry_d        = !word_end_q;
      if (word_end_q) state_d = StWait;
      else            state_d = StRelock;
    end

    // HARMONIC MODE, TIME-OUT AND IDLE
    // A set flag means the ring may have run in a harmonic mode since it was last cleared, so
    // everything measured in that time is dropped along with the state.
    if (mode_flag_i && state_q != StRingPulse) begin
      mode_seen_d  = 1'b1;
      trim_abort_d = (state_q == StTrim);
      if (state_q == StReset || state_q == StTrim) begin
        resume_d = StReset;
      end else begin
        resume_d = StRingCheck;
      end
      state_d      = StRingPulse;
      ring_req_d   = 1'b1;
      restarted_d  = 1'b1;
      discard      = 1'b1;
    end else if (timeout && state_q == StRelock) begin
      timeout_seen_d  = 1'b1;
      timeout_state_d = state_q;
      state_d         = StWait;
      relock_restore  = 1'b1;
    end else if (timeout) begin
      timeout_seen_d  = 1'b1;
      timeout_state_d = state_q;
      trim_abort_d    = (state_q == StTrim);
      resume_d        = StRingCheck;
      state_d         = StRingPulse;
      ring_req_d      = 1'b1;
      restarted_d     = 1'b1;
      discard         = 1'b1;
    end else if (acquire_fire) begin
      acquire_fired_d = 1'b1;
      resume_d        = StRingCheck;
      state_d         = StRingPulse;
      ring_req_d      = 1'b1;
      restarted_d     = 1'b1;
      discard         = 1'b1;
    end else if (idle_i && state_q != StReset && state_q != StTrim && state_q != StRingPulse &&
                 state_q != StHold) begin
      state_d  = StHold;
      locked_d = 1'b0;
    end

    if (restart_i) begin
      state_d        = StReset;
      trim_abort_d   = (state_q == StTrim);
      discard        = 1'b1;
    end

    if (discard || locked_d) reparks_d = '0;

    if (relock_restore) begin
      word_d       = mean_i;
      bound_low_d  = (mean_i > 16'(RelockBound)) ? mean_i - 16'(RelockBound) : 16'h0000;
      bound_high_d = (mean_i < WordMax - 16'(RelockBound)) ? mean_i + 16'(RelockBound) : WordMax;
    end

    // The training request stands from a failed relock until lock returns or the wait is left.
    train_req_d = (state_d == StWait) || (train_req_q && state_d == StRelock);

    if (discard) begin
      coarse_d       = CheckCode;
      word_d         = FineMid;
      coarse_valid_d = 1'b0;
      coarse_end_d   = 1'b0;
      locked_d       = 1'b0;
    end

  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StReset;
      entering_q      <= 1'b0;
      measure_start_q <= 1'b0;
      trim_start_q    <= 1'b0;
      trim_abort_q    <= 1'b0;
      measure_abort_q <= 1'b0;
      acquire_fired_q <= 1'b0;
      timeout_hit_q   <= 1'b0;
      lost_q          <= 1'b0;
      word_end_q      <= 1'b0;
      quiet_armed_q   <= 1'b0;
      locked_window_q <= 1'b0;
      dirty_q         <= 1'b0;
      lock_rise_q     <= 1'b0;
      retry_q         <= 1'b0;
      quiet_seen_q    <= 1'b0;
      train_req_q     <= 1'b0;
      stale_q         <= 1'b0;
      pattern_word_q  <= 1'b0;
      resume_q        <= StReset;
      timer_q         <= '0;
      wait_q          <= '0;
      armed_q         <= 1'b0;
      passes_q        <= '0;
      count_q         <= '0;
      move_unit_q     <= 1'b0;
      move_up_q       <= 1'b0;
      coarse_q        <= CheckCode;
      word_q          <= FineMid;
      base_q          <= FineMid;
      offset_q        <= 1'b0;
      reparks_q       <= '0;
      bound_low_q     <= '0;
      bound_high_q    <= '1;
      coarse_valid_q  <= 1'b0;
      lock_position_q <= '0;
      locked_q        <= 1'b0;
      slip_q          <= '0;
      aligned_q       <= 1'b0;
      skip_q          <= '0;
      ring_req_q      <= 1'b0;
      trim_skipped_q  <= 1'b0;
      mode_seen_q     <= 1'b0;
      timeout_seen_q  <= 1'b0;
      timeout_state_q <= '0;
      restarts_q      <= '0;
      restarted_q     <= 1'b0;
      coarse_end_q    <= 1'b0;
      last_error_q    <= '0;
    end else begin
      state_q         <= state_d;
      entering_q      <= state_d != state_q;
      measure_start_q <= measure_start_d;
      trim_start_q    <= trim_start_d;
      trim_abort_q    <= trim_abort_d;
      measure_abort_q <= discard;
      acquire_fired_q <= acquire_fired_d;
      timeout_hit_q   <= timed && !entering_q && (timer_q == timeout_cycles);
      lost_q          <= word_end || one_sided_i || slew_i ||
                         (quiet_armed_q && activity_end_i && !active_i) || (quiet_armed_q && quality_hit_i);
      word_end_q      <= word_end;
      quiet_armed_q   <= in_lock && (quiet_armed_q || activity_end_i);
      locked_window_q <= activity_end_i ? in_lock : (locked_window_q && in_lock);
      dirty_q         <= quality_hit_i || (dirty_q && !window_i && !entering_q);
      lock_rise_q     <= locked_d && !locked_q;
      retry_q         <= retry_d;
      quiet_seen_q    <= quiet_seen_d;
      train_req_q     <= train_req_d;
      stale_q         <= stale_d;
      pattern_word_q  <= word_i == AlignPattern;
      resume_q        <= resume_d;
      timer_q         <= entering_q ? '0 : (timer_q == '1) ? timer_q : timer_q + TimerWidth'(1);
      wait_q          <= wait_d;
      armed_q         <= armed_d;
      passes_q        <= passes_d;
      count_q         <= count_d;
      move_unit_q     <= move_unit_d;
      move_up_q       <= move_up_d;
      coarse_q        <= coarse_d;
      word_q          <= word_d;
      base_q          <= base_d;
      offset_q        <= offset_d;
      reparks_q       <= reparks_d;
      bound_low_q     <= bound_low_d;
      bound_high_q    <= bound_high_d;
      coarse_valid_q  <= coarse_valid_d;
      lock_position_q <= lock_position_d;
      locked_q        <= locked_d;
      slip_q          <= slip_d;
      aligned_q       <= aligned_d;
      skip_q          <= skip_d;
      ring_req_q      <= ring_req_d;
      trim_skipped_q  <= trim_skipped_d;
      mode_seen_q     <= mode_seen_d;
      timeout_seen_q  <= timeout_seen_d;
      timeout_state_q <= timeout_state_d;
      restarted_q     <= restarted_d;
      restarts_q      <= restarts_q + 8'(restarted_q && restarts_q != 8'hff);
      coarse_end_q    <= coarse_end_d;
      last_error_q    <= last_error_d;
    end
  end

  assign measure_start_o   = measure_start_q;
  assign measure_abort_o   = measure_abort_q;
  assign acquire_fired_o   = acquire_fired_q;
  assign trim_start_o      = trim_start_q;
  assign trim_abort_o      = trim_abort_q;
  assign tally_clear_o     = (state_q == StRelock) ? (entering_q || window_i) : (state_q != StLock || count_q == '0);
  assign watch_o           = locked_q || state_q == StRelock;
  assign slip_o            = slip_q;
  assign valid_o           = state_q == StData;
  assign ring_req_o        = ring_req_q;
  assign coarse_o          = coarse_q;
  assign word_o            = word_q;
  assign state_o           = state_q;
  assign locked_o          = locked_q;
  assign frozen_o          = locked_q && !integral_enable;
  assign trim_skipped_o    = trim_skipped_q;
  assign mode_seen_o       = mode_seen_q;
  assign timeout_seen_o    = timeout_seen_q;
  assign timeout_state_o   = timeout_state_q;
  assign restarts_o        = restarts_q;
  assign coarse_end_o      = coarse_end_q;
  assign word_end_o        = word_end;
  assign last_error_o      = last_error_q;
  assign train_req_o       = train_req_q;
  assign stale_o           = stale_q;

endmodule
