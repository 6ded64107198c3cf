// Transition finder for one clk200 word of data decisions.
module rx_pattern #(
  parameter int MinRun = 8  // shortest run of the training pattern, in samples
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] data_i,
  input  logic        last_i,      // D15 of the word before
  input  logic        phase_i,
  output logic [4:0]  count_o,     // transitions in the word
  output logic [3:0]  first_o,     // position of the first, 0 is between last_i and D0
  output logic        rise_o,
  output logic [3:0]  rise_pos_o,  // position of the first rising transition
  output logic        short_o,     // a run shorter than MinRun ended in the word
  output logic        phase_o      // phase_i of the analysed word
);

  logic [15:0] transitions, transitions_q;
  logic [15:0] rising;
  logic [MinRun+14:0] history;
  logic [4:0]  count, count_q;
  logic [3:0]  first, first_q, rise_pos, rise_pos_q;
  logic        short_run, short_q, rise_q, phase_q;

  // TRANSITIONS
  assign transitions = data_i ^ {data_i[14:0], last_i};
  assign rising      = transitions & data_i;
  assign history     = {transitions, transitions_q[15 -: MinRun-1]};

  always_comb begin
    count    = '0;
    first    = '0;
    rise_pos = '0;
    for (int i = 15; i >= 0; i--) begin
      count = count + 5'(transitions[i]);
      if (transitions[i]) first = 4'(i);
      if (rising[i]) rise_pos = 4'(i);
    end
  end

  // SHORT RUNS
  always_comb begin
    short_run = 1'b0;
    for (int i = 0; i < 16; i++) begin
      for (int j = 1; j < MinRun; j++) begin
        if (transitions[i] && history[i + MinRun - 1 - j]) short_run = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      transitions_q <= '0;
      count_q       <= '0;
      first_q       <= '0;
      rise_q        <= 1'b0;
      rise_pos_q    <= '0;
      short_q       <= 1'b0;
      phase_q       <= 1'b0;
    end else begin
      transitions_q <= transitions;
      count_q       <= count;
      first_q       <= first;
      rise_q        <= |rising;
      rise_pos_q    <= rise_pos;
      short_q       <= short_run;
      phase_q       <= phase_i;
    end
  end

  assign count_o    = count_q;
  assign first_o    = first_q;
  assign rise_o     = rise_q;
  assign rise_pos_o = rise_pos_q;
  assign short_o    = short_q;
  assign phase_o    = phase_q;

endmodule
