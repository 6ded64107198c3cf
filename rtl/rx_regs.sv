// Register file: status, counters, code overrides and the coarse search start code.
module rx_regs #(
  parameter logic [5:0] CoarseStartReset = 6'd32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,
  input  logic [15:0] status_i,
  input  logic [17:0] trim_fail_i,
  input  logic [89:0] trim_codes_i,
  input  logic [17:0] trim_override_i,
  input  logic [15:0] errors_i,
  input  logic [5:0]  coarse_i,           // codes as driven, fine without the modulator's dither
  input  logic [7:0]  fine_i,
  input  logic [15:0] word_i,             // the sequencer's frequency word
  input  logic [15:0] measure_i,
  input  logic [3:0]  timeout_state_i,
  input  logic [7:0]  restarts_i,
  input  logic [4:0]  slip_i,
  input  logic [3:0]  edges_i,
  input  logic [15:0] link_i,             // training wanted, stale alignment, edge quality count of the last window
  output logic [5:0]  coarse_override_o,
  output logic        coarse_override_en_o,
  output logic [7:0]  fine_override_o,
  output logic        fine_override_en_o,
  output logic        trim_write_o,
  output logic [4:0]  trim_channel_o,
  output logic [4:0]  trim_code_o,
  output logic        trim_override_o,
  output logic [5:0]  coarse_start_o,
  output logic        restart_o,
  output logic        clear_errors_o
);

  localparam logic [3:0] AddrStatus      = 4'd0;
  localparam logic [3:0] AddrTrimFail    = 4'd1;
  localparam logic [3:0] AddrTrimFailEdge = 4'd2;
  localparam logic [3:0] AddrErrors      = 4'd3;
  localparam logic [3:0] AddrCodes       = 4'd4;
  localparam logic [3:0] AddrOverride    = 4'd5;
  localparam logic [3:0] AddrTrim        = 4'd6;
  localparam logic [3:0] AddrCoarseStart = 4'd7;
  localparam logic [3:0] AddrControl     = 4'd8;
  localparam logic [3:0] AddrMeasure     = 4'd9;
  localparam logic [3:0] AddrRestarts    = 4'd10;
  localparam logic [3:0] AddrWord        = 4'd11;
  localparam logic [3:0] AddrFrequency   = 4'd12;
  localparam logic [3:0] AddrLink        = 4'd13;

  logic [15:0] override_q;
  logic [5:0]  coarse_start_q;
  logic [4:0]  trim_select_q;
  logic        restart_q, clear_q;
  logic [4:0]  selected_code;
  logic        selected_override;
  logic [15:0] fail_data, fail_edge;
  logic [15:0] rdata_d, rdata_q;
  logic [3:0]  addr_q;                    // host bus, captured before any decode
  logic [15:0] wdata_q;
  logic        we_q;
  logic        trim_write_q, trim_override_q;
  logic [4:0]  trim_channel_q, trim_code_q;

  assign fail_data = trim_fail_i[15:0];
  assign fail_edge = {14'b0, trim_fail_i[17:16]};

  // HOST BUS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      addr_q  <= '0;
      wdata_q <= '0;
      we_q    <= 1'b0;
    end else begin
      addr_q  <= addr_i;
      wdata_q <= wdata_i;
      we_q    <= we_i;
    end
  end

  // WRITES
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      override_q     <= '0;
      coarse_start_q <= CoarseStartReset;
      trim_select_q  <= '0;
      restart_q      <= 1'b0;
      clear_q        <= 1'b0;
    end else begin
      restart_q <= we_q && addr_q == AddrControl && wdata_q[0];
      clear_q   <= we_q && addr_q == AddrControl && wdata_q[1];
      if (we_q) begin
        case (addr_q)
          AddrOverride:    override_q     <= wdata_q;
          AddrTrim:        trim_select_q  <= wdata_q[12:8];
          AddrCoarseStart: coarse_start_q <= wdata_q[5:0];
          default: ;
        endcase
      end
    end
  end

  // Bit 14 applies the code and bit 15 holds it against the trim, so a write with bit 14 low
  // only selects the channel to read back.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_write_q    <= 1'b0;
      trim_channel_q  <= '0;
      trim_code_q     <= '0;
      trim_override_q <= 1'b0;
    end else begin
      trim_write_q    <= we_q && addr_q == AddrTrim && wdata_q[14];
      trim_channel_q  <= wdata_q[12:8];
      trim_code_q     <= wdata_q[4:0];
      trim_override_q <= wdata_q[15];
    end
  end

  assign trim_write_o    = trim_write_q;
  assign trim_channel_o  = trim_channel_q;
  assign trim_code_o     = trim_code_q;
  assign trim_override_o = trim_override_q;

  // READS
  always_comb begin
    selected_code     = '0;
    selected_override = 1'b0;
    for (int k = 0; k < 18; k++) begin
      if (trim_select_q == 5'(k)) begin
        selected_code     = trim_codes_i[5*k +: 5];
        selected_override = trim_override_i[k];
      end
    end
  end

  always_comb begin
    case (addr_q)
      AddrStatus:       rdata_d = status_i;
      AddrTrimFail:     rdata_d = fail_data;
      AddrTrimFailEdge: rdata_d = fail_edge;
      AddrErrors:       rdata_d = errors_i;
      AddrCodes:        rdata_d = {fine_i, 2'b00, coarse_i};
      AddrOverride:     rdata_d = override_q;
      AddrTrim:         rdata_d = {selected_override, 2'b00, trim_select_q, 3'b000, selected_code};
      AddrCoarseStart:  rdata_d = {10'b0, coarse_start_q};
      AddrMeasure:      rdata_d = measure_i;
      AddrRestarts:     rdata_d = {restarts_i, 4'b0, timeout_state_i};
      AddrWord:         rdata_d = {4'b0, edges_i, 3'b000, slip_i};
      AddrFrequency:    rdata_d = word_i;
      AddrLink:         rdata_d = link_i;
      default:          rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_q <= '0;
    else         rdata_q <= rdata_d;
  end

  assign rdata_o = rdata_q;

  assign coarse_override_o    = override_q[5:0];
  assign coarse_override_en_o = override_q[6];
  assign fine_override_en_o   = override_q[7];
  assign fine_override_o      = override_q[15:8];
  assign coarse_start_o       = coarse_start_q;
  assign restart_o            = restart_q;
  assign clear_errors_o       = clear_q;

endmodule
