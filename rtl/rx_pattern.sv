// Transition finder for one 32-sample clk100 word of data decisions.
module rx_pattern #(
  parameter int MinRun  = 8, // shortest run of the training pattern, in samples
  parameter int TinyRun = 4  // shorter runs come from no ring rate on the training pattern
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [31:0] data_i,
  input  logic        last_i,       // D15 of the set before
  output logic        single_o,     // exactly one transition in each half of the word
  output logic        same_o,       // and at the same place in both
  output logic [3:0]  first_o,      // its place in the earlier half, 0 is between last_i and D0
  output logic        edge_o,       // that place is an edge channel, 0 or 8
  output logic        rise_o,       // a rising transition in the word
  output logic        rise_two_o,   // and a second one
  output logic [4:0]  rise_first_o, // place of the first rising transition in the word
  output logic [4:0]  rise_last_o,  // and of the last
  output logic        short_o,      // a run shorter than MinRun ended in the word
  output logic        tiny_o        // a run shorter than TinyRun ended in the word
);

  logic [31:0]        transitions, rising;
  logic [31:0]        found_q, rising_q, found_before_q;   // registered before they are counted
  logic [MinRun+30:0] history;

  // TRANSITIONS
  assign transitions = data_i ^ {data_i[30:0], last_i};
  assign rising      = transitions & data_i;
  assign history     = {found_q, found_before_q[31 -: MinRun-1]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      found_q        <= '0;
      rising_q       <= '0;
      found_before_q <= '0;
    end else begin
      found_q        <= transitions;
      rising_q       <= rising;
      found_before_q <= found_q;
    end
  end

  // COUNTS AND PLACES
  logic [4:0] count_low, count_high, rises;
  logic [3:0] first_low, first_high;
  logic [4:0] rise_first, rise_last;

  always_comb begin
    count_low  = '0;
    count_high = '0;
    rises      = '0;
    first_low  = '0;
    first_high = '0;
    rise_first = '0;
    rise_last  = '0;
    for (int i = 31; i >= 0; i--) begin
      if (i < 16) begin
        count_low = count_low + 5'(found_q[i]);
        if (found_q[i]) first_low = 4'(i);
      end else begin
        count_high = count_high + 5'(found_q[i]);
        if (found_q[i]) first_high = 4'(i - 16);
      end
      rises = rises + 5'(rising_q[i]);
      if (rising_q[i]) rise_first = 5'(i);
    end
    for (int i = 0; i < 32; i++) begin
      if (rising_q[i]) rise_last = 5'(i);
    end
  end

  // SHORT RUNS
  logic short_run, tiny_run;

  always_comb begin
    short_run = 1'b0;
    tiny_run  = 1'b0;
    for (int i = 0; i < 32; i++) begin
      for (int j = 1; j < MinRun; j++) begin
        if (found_q[i] && history[i + MinRun - 1 - j]) begin
          short_run = 1'b1;
          if (j < TinyRun) tiny_run = 1'b1;
        end
      end
    end
  end

  // ANALYSIS STAGE
  logic [4:0] count_low_q, count_high_q, rises_q;
  logic [3:0] first_low_q, first_high_q;
  logic [4:0] rise_first_q, rise_last_q;
  logic       short_s_q, tiny_s_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_low_q  <= '0;
      count_high_q <= '0;
      rises_q      <= '0;
      first_low_q  <= '0;
      first_high_q <= '0;
      rise_first_q <= '0;
      rise_last_q  <= '0;
      short_s_q    <= 1'b0;
      tiny_s_q     <= 1'b0;
    end else begin
      count_low_q  <= count_low;
      count_high_q <= count_high;
      rises_q      <= rises;
      first_low_q  <= first_low;
      first_high_q <= first_high;
      rise_first_q <= rise_first;
      rise_last_q  <= rise_last;
      short_s_q    <= short_run;
      tiny_s_q     <= tiny_run;
    end
  end

  // OUTPUTS
  logic       single_q, same_q, edge_q, rise_q, rise_two_q, short_q, tiny_q;
  logic [3:0] first_q;
  logic [4:0] rise_first_o_q, rise_last_o_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      single_q       <= 1'b0;
      same_q         <= 1'b0;
      edge_q         <= 1'b0;
      first_q        <= '0;
      rise_q         <= 1'b0;
      rise_two_q     <= 1'b0;
      rise_first_o_q <= '0;
      rise_last_o_q  <= '0;
      short_q        <= 1'b0;
      tiny_q         <= 1'b0;
    end else begin
      single_q       <= count_low_q == 5'd1 && count_high_q == 5'd1;
      same_q         <= first_low_q == first_high_q;
      edge_q         <= first_low_q[2:0] == 3'd0;
      first_q        <= first_low_q;
      rise_q         <= rises_q != '0;
      rise_two_q     <= rises_q > 5'd1;
      rise_first_o_q <= rise_first_q;
      rise_last_o_q  <= rise_last_q;
      short_q        <= short_s_q;
      tiny_q         <= tiny_s_q;
    end
  end

  assign single_o     = single_q;
  assign same_o       = same_q;
  assign edge_o       = edge_q;
  assign first_o      = first_q;
  assign rise_o       = rise_q;
  assign rise_two_o   = rise_two_q;
  assign rise_first_o = rise_first_o_q;
  assign rise_last_o  = rise_last_o_q;
  assign short_o      = short_q;
  assign tiny_o       = tiny_q;

endmodule
