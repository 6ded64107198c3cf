// Receiver slice logic: sequencer, trim, ring control, demux and PRBS check.
module rx_logic (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic        idle,
  input  logic [17:0] d200,
  input  logic        mode_flag,
  output logic        ring_req,
  output logic [89:0] trim,
  output logic [5:0]  coarse,
  output logic [7:0]  fine,
  output logic        clk100,
  output logic [31:0] word,
  output logic        word_valid,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  // CLOCKS AND RESETS
  // Only the capture of d200, the first stage of the demux and the fine code's sigma-delta run on
  // clk200. Every other flop runs on clk100, the capture's divide-by-two, which leaves the core a
  // 4.74 ns period.
  logic        rst_capture_n, rst_core_n, clk100_int, clk100_rise;
  logic        idle_sync, mode_flag_sync;
  logic [35:0] capture_pair;

  rx_reset_sync u_reset_capture (
    .clk_i  (clk200),
    .rst_ni (rst_n),
    .rst_no (rst_capture_n)
  );

  rx_capture u_capture (
    .clk_i    (clk200),
    .rst_ni   (rst_capture_n),
    .d200_i   (d200),
    .clk100_o (clk100_int),
    .rise_o   (clk100_rise),
    .pair_o   (capture_pair)
  );

  assign clk100 = clk100_int;

  rx_reset_sync u_reset_core (
    .clk_i  (clk100_int),
    .rst_ni (rst_n),
    .rst_no (rst_core_n)
  );

  rx_sync #(.Width(2)) u_sync (
    .clk_i   (clk100_int),
    .rst_ni  (rst_core_n),
    .async_i ({mode_flag, idle}),
    .sync_o  ({mode_flag_sync, idle_sync})
  );

  // DEMUX
  logic [35:0] pair;
  logic [17:0] prior_set;
  logic        data_valid;
  logic [4:0]  slip;
  logic [3:0]  edges;

  rx_demux u_demux (
    .clk_i        (clk100_int),
    .rst_ni       (rst_core_n),
    .pair_i       (capture_pair),
    .slip_i       (slip),
    .valid_i      (data_valid),
    .pair_o       (pair),
    .before_o     (prior_set),
    .word_o       (word),
    .word_valid_o (word_valid),
    .edges_o      (edges)
  );

  // PATTERN AND MEASUREMENT
  logic               single_transition, same_place, first_at_edge;
  logic [3:0]         first_position;
  logic               rise, rise_two, short_run, tiny_run;
  logic [4:0]         rise_first, rise_last;
  logic               measure_start, measure_abort, measure_done, measure_bad, measure_noise;
  logic [8:0]         measure_periods;
  logic signed [17:0] measure_error;

  rx_pattern u_pattern (
    .clk_i        (clk100_int),
    .rst_ni       (rst_core_n),
    .data_i       ({pair[33:18], pair[15:0]}),
    .last_i       (prior_set[15]),
    .single_o     (single_transition),
    .same_o       (same_place),
    .first_o      (first_position),
    .edge_o       (first_at_edge),
    .rise_o       (rise),
    .rise_two_o   (rise_two),
    .rise_first_o (rise_first),
    .rise_last_o  (rise_last),
    .short_o      (short_run),
    .tiny_o       (tiny_run)
  );

  rx_measure u_measure (
    .clk_i        (clk100_int),
    .rst_ni       (rst_core_n),
    .start_i      (measure_start),
    .abort_i      (measure_abort),
    .periods_i    (measure_periods),
    .rise_i       (rise),
    .rise_two_i   (rise_two),
    .rise_first_i (rise_first),
    .rise_last_i  (rise_last),
    .short_i      (short_run),
    .tiny_i       (tiny_run),
    .done_o       (measure_done),
    .bad_o        (measure_bad),
    .noise_o      (measure_noise),
    .error_o      (measure_error)
  );

  // OFFSET TRIM
  logic        trim_start, trim_abort, trim_done, trim_busy;
  logic        trim_write, trim_write_override;
  logic [4:0]  trim_channel, trim_code;
  logic [17:0] trim_fail, trim_override;

  rx_trim u_trim (
    .clk_i            (clk100_int),
    .rst_ni           (rst_core_n),
    .start_i          (trim_start),
    .abort_i          (trim_abort),
    .decisions_i      (pair),
    .write_i          (trim_write),
    .write_channel_i  (trim_channel),
    .write_code_i     (trim_code),
    .write_override_i (trim_write_override),
    .codes_o          (trim),
    .override_o       (trim_override),
    .fail_o           (trim_fail),
    .busy_o           (trim_busy),
    .done_o           (trim_done)
  );

  // INTEGRAL PATH
  logic              active, activity_end, clean, quality_hit;
  logic [9:0]        quality;
  logic signed [3:0] net_vote;
  logic [3:0]        early_votes, late_votes;

  rx_integral u_integral (
    .clk_i        (clk100_int),
    .rst_ni       (rst_core_n),
    .pair_i       (pair),
    .before_i     (prior_set),
    .net_o        (net_vote),
    .active_o     (active),
    .window_end_o (activity_end),
    .clean_o      (clean),
    .quality_hit_o(quality_hit),
    .quality_o    (quality),
    .early_o      (early_votes),
    .late_o       (late_votes)
  );

  // PRBS CHECKER
  logic        prbs_locked, clear_errors;
  logic [15:0] errors;

  rx_prbs u_prbs (
    .clk_i    (clk100_int),
    .rst_ni   (rst_core_n),
    .word_i   (word),
    .strobe_i (1'b1),
    .enable_i (word_valid),
    .clear_i  (clear_errors),
    .locked_o (prbs_locked),
    .errors_o (errors)
  );

  // SEQUENCER
  logic        tally_clear, balanced, one_sided, slew, vote_window, watch;
  logic        mean_keep, mean_load, train_req, stale;
  logic [15:0] mean_word;
  logic [5:0]  coarse_code, coarse_start, coarse_override;
  logic [15:0] frequency_word;           // the sequencer's own, fine code and 8 fraction bits
  logic [7:0]  fine_override;
  logic        coarse_override_en, fine_override_en;
  logic        restart;
  logic [3:0]  state, timeout_state;
  logic        locked, frozen, trim_skipped, mode_seen, timeout_seen, coarse_end, word_end, acquire_fired;
  logic [7:0]  restarts;
  logic [15:0] last_error;

  rx_sequencer u_sequencer (
    .clk_i             (clk100_int),
    .rst_ni            (rst_core_n),
    .idle_i            (idle_sync),
    .mode_flag_i       (mode_flag_sync),
    .restart_i         (restart),
    .coarse_start_i    (coarse_start),
    .single_i          (single_transition),
    .same_i            (same_place),
    .at_edge_i         (first_at_edge),
    .first_i           (first_position),
    .rise_i            (rise),
    .rise_pos_i        (rise_first),
    .measure_start_o   (measure_start),
    .measure_abort_o   (measure_abort),
    .measure_periods_o (measure_periods),
    .measure_done_i    (measure_done),
    .measure_bad_i     (measure_bad),
    .measure_noise_i   (measure_noise),
    .measure_error_i   (measure_error),
    .trim_start_o      (trim_start),
    .trim_abort_o      (trim_abort),
    .trim_done_i       (trim_done),
    .word_i            (word),
    .slip_o            (slip),
    .valid_o           (data_valid),
    .net_i             (net_vote),
    .active_i          (active),
    .activity_end_i    (activity_end),
    .balanced_i        (balanced),
    .one_sided_i       (one_sided),
    .window_i          (vote_window),
    .slew_i            (slew),
    .clean_i           (clean),
    .quality_hit_i     (quality_hit),
    .mean_i            (mean_word),
    .mean_keep_o       (mean_keep),
    .mean_load_o       (mean_load),
    .tally_clear_o     (tally_clear),
    .watch_o           (watch),
    .ring_req_o        (ring_req),
    .coarse_o          (coarse_code),
    .word_o            (frequency_word),
    .state_o           (state),
    .locked_o          (locked),
    .frozen_o          (frozen),
    .trim_skipped_o    (trim_skipped),
    .mode_seen_o       (mode_seen),
    .timeout_seen_o    (timeout_seen),
    .timeout_state_o   (timeout_state),
    .restarts_o        (restarts),
    .coarse_end_o      (coarse_end),
    .word_end_o        (word_end),
    .acquire_fired_o   (acquire_fired),
    .train_req_o       (train_req),
    .stale_o           (stale),
    .last_error_o      (last_error)
  );

  // KEPT MEAN WORD
  rx_mean u_mean (
    .clk_i        (clk100_int),
    .rst_ni       (rst_core_n),
    .word_i       (frequency_word),
    .window_end_i (activity_end),
    .keep_i       (mean_keep),
    .load_i       (mean_load),
    .mean_o       (mean_word)
  );

  // LOCK MONITOR
  rx_lock u_lock (
    .clk_i         (clk100_int),
    .rst_ni        (rst_core_n),
    .early_i       (early_votes),
    .late_i        (late_votes),
    .tally_clear_i (tally_clear),
    .watch_i       (watch),
    .word_i        (frequency_word),
    .balanced_o    (balanced),
    .one_sided_o   (one_sided),
    .window_o      (vote_window),
    .slew_o        (slew)
  );

  // RING CODES
  // The coarse code and the word to the modulator leave from flops after the override, so neither the
  // DAC nor the clk200 modulator sees a mux. An override word has no fraction, so the modulator then
  // holds the override code.
  logic [15:0] fine_word;

  always_ff @(posedge clk100_int or negedge rst_core_n) begin
    if (!rst_core_n) begin
      coarse    <= 6'd32;
      fine_word <= 16'h8000;
    end else begin
      coarse    <= coarse_override_en ? coarse_override : coarse_code;
      fine_word <= fine_override_en ? {fine_override, 8'h00} : frequency_word;
    end
  end

  // The modulator takes the clk100 word on the clk200 edges that raise clk100, a synchronous crossing
  // because clk100 is divided from clk200.
  rx_sigma_delta u_sigma_delta (
    .clk_i  (clk200),
    .rst_ni (rst_capture_n),
    .load_i (clk100_rise),
    .word_i (fine_word),
    .fine_o (fine)
  );

  // REGISTERS
  logic [15:0] status;

  assign status = {acquire_fired, word_valid, active, word_end, coarse_end, frozen, mode_seen, timeout_seen,
                   prbs_locked, locked, trim_skipped, |trim_fail, state};

  rx_regs u_regs (
    .clk_i                (clk100_int),
    .rst_ni               (rst_core_n),
    .addr_i               (reg_addr),
    .wdata_i              (reg_wdata),
    .we_i                 (reg_we),
    .rdata_o              (reg_rdata),
    .status_i             (status),
    .trim_fail_i          (trim_fail),
    .trim_codes_i         (trim),
    .trim_override_i      (trim_override),
    .errors_i             (errors),
    .coarse_i             (coarse),
    .fine_i               (fine_word[15:8]),
    .word_i               (frequency_word),
    .measure_i            (last_error),
    .timeout_state_i      (timeout_state),
    .restarts_i           (restarts),
    .slip_i               (slip),
    .edges_i              (edges),
    .link_i               ({train_req, stale, 4'b0000, quality}),
    .coarse_override_o    (coarse_override),
    .coarse_override_en_o (coarse_override_en),
    .fine_override_o      (fine_override),
    .fine_override_en_o   (fine_override_en),
    .trim_write_o         (trim_write),
    .trim_channel_o       (trim_channel),
    .trim_code_o          (trim_code),
    .trim_override_o      (trim_write_override),
    .coarse_start_o       (coarse_start),
    .restart_o            (restart),
    .clear_errors_o       (clear_errors)
  );

endmodule
