// Transition finder for one clk200 word of data decisions.
module rx_pattern #(
  parameter int MinRun  = 8, // shortest run of the training pattern, in samples
  parameter int TinyRun = 4  // shorter runs come from no ring rate on the training pattern
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] data_i,
  input  logic        last_i,      // D15 of the word before
  input  logic        phase_i,
  output logic        single_o,    // exactly one transition in the word
  output logic [3:0]  first_o,     // position of the first, 0 is between last_i and D0
  output logic        edge_o,      // the first sits at an edge channel, position 0 or 8
  output logic        rise_o,
  output logic [3:0]  rise_pos_o,  // position of the first rising transition
  output logic        short_o,     // a run shorter than MinRun ended in the word
  output logic        tiny_o,      // a run shorter than TinyRun ended in the word
  output logic        phase_o      // phase_i of the analysed word
);

  logic [15:0] transitions, transitions_q;
  logic [15:0] rising;
  logic [15:0] found_q, rising_q;    // the word's transitions, registered before they are counted
  logic        found_phase_q;
  logic [MinRun+14:0] history;
  logic [3:0]  count_low, count_high;
  logic [3:0]  count_low_q, count_high_q;  // half-word counts, summed in the output stage
  logic        single_q, edge_q;
  logic [3:0]  first, first_q, rise_pos, rise_pos_q;
  logic        short_run, short_q, rise_q, phase_q;
  logic        tiny_run, tiny_q;

  // TRANSITIONS
  assign transitions = data_i ^ {data_i[14:0], last_i};
  assign rising      = transitions & data_i;
  assign history     = {found_q, transitions_q[15 -: MinRun-1]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      found_q       <= '0;
      rising_q      <= '0;
      found_phase_q <= 1'b0;
    end else begin
      found_q       <= transitions;
      rising_q      <= rising;
      found_phase_q <= phase_i;
    end
  end

  always_comb begin
    count_low  = '0;
    count_high = '0;
    first      = '0;
    rise_pos   = '0;
    for (int i = 15; i >= 0; i--) begin
      if (i < 8) count_low = count_low + 4'(found_q[i]);
      else       count_high = count_high + 4'(found_q[i]);
      if (found_q[i]) first = 4'(i);
      if (rising_q[i]) rise_pos = 4'(i);
    end
  end

  // SHORT RUNS
  always_comb begin
    short_run = 1'b0;
    tiny_run  = 1'b0;
    for (int i = 0; i < 16; i++) begin
      for (int j = 1; j < MinRun; j++) begin
        if (found_q[i] && history[i + MinRun - 1 - j]) begin
          short_run = 1'b1;
          if (j < TinyRun) tiny_run = 1'b1;
        end
      end
    end
  end

  logic [3:0] first_s_q, rise_pos_s_q;    // the analysis stage, a cycle before the outputs
  logic       rise_s_q, short_s_q, tiny_s_q, phase_s_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_low_q  <= '0;
      count_high_q <= '0;
      first_s_q    <= '0;
      rise_pos_s_q <= '0;
      rise_s_q     <= 1'b0;
      short_s_q    <= 1'b0;
      tiny_s_q     <= 1'b0;
      phase_s_q    <= 1'b0;
    end else begin
      count_low_q  <= count_low;
      count_high_q <= count_high;
      first_s_q    <= first;
      rise_pos_s_q <= rise_pos;
      rise_s_q     <= |rising_q;
      short_s_q    <= short_run;
      tiny_s_q     <= tiny_run;
      phase_s_q    <= found_phase_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      transitions_q <= '0;
      single_q      <= 1'b0;
      edge_q        <= 1'b0;
      first_q       <= '0;
      rise_q        <= 1'b0;
      rise_pos_q    <= '0;
      short_q       <= 1'b0;
      tiny_q        <= 1'b0;
      phase_q       <= 1'b0;
    end else begin
      transitions_q <= found_q;
      single_q      <= (count_low_q == 4'd1 && count_high_q == 4'd0) || (count_low_q == 4'd0 && count_high_q == 4'd1);
      edge_q        <= first_s_q[2:0] == 3'd0;
      first_q       <= first_s_q;
      rise_q        <= rise_s_q;
      rise_pos_q    <= rise_pos_s_q;
      short_q       <= short_s_q;
      tiny_q        <= tiny_s_q;
      phase_q       <= phase_s_q;
    end
  end

  assign single_o   = single_q;
  assign edge_o     = edge_q;
  assign first_o    = first_q;
  assign rise_o     = rise_q;
  assign rise_pos_o = rise_pos_q;
  assign short_o    = short_q;
  assign tiny_o     = tiny_q;
  assign phase_o    = phase_q;

endmodule
