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
  input  logic [5:0]  coarse_i,           // codes as driven
  input  logic [7:0]  fine_i,
  input  logic [15:0] measure_i,
  input  logic [3:0]  timeout_state_i,
  input  logic [7:0]  restarts_i,
  input  logic [4:0]  slip_i,
  input  logic [3:0]  edges_i,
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

  logic [15:0] override_q;
  logic [5:0]  coarse_start_q;
  logic [4:0]  trim_select_q;
  logic        restart_q, clear_q;
  logic [4:0]  selected_code;
  logic        selected_override;
  logic [15:0] fail_data, fail_edge;

  assign fail_data = trim_fail_i[15:0];
  assign fail_edge = {14'b0, trim_fail_i[17:16]};

  // WRITES
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      override_q     <= '0;
      coarse_start_q <= CoarseStartReset;
      trim_select_q  <= '0;
      restart_q      <= 1'b0;
      clear_q        <= 1'b0;
    end else begin
      restart_q <= we_i && addr_i == AddrControl && wdata_i[0];
      clear_q   <= we_i && addr_i == AddrControl && wdata_i[1];
      if (we_i) begin
        case (addr_i)
          AddrOverride:    override_q     <= wdata_i;
          AddrTrim:        trim_select_q  <= wdata_i[12:8];
          AddrCoarseStart: coarse_start_q <= wdata_i[5:0];
          default: ;
        endcase
      end
    end
  end

  // Bit 14 applies the code and bit 15 holds it against the trim, so a write with bit 14 low
  // only selects the channel to read back.
  assign trim_write_o    = we_i && addr_i == AddrTrim && wdata_i[14];
  assign trim_channel_o  = wdata_i[12:8];
  assign trim_code_o     = wdata_i[4:0];
  assign trim_override_o = wdata_i[15];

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
    case (addr_i)
      AddrStatus:       rdata_o = status_i;
      AddrTrimFail:     rdata_o = fail_data;
      AddrTrimFailEdge: rdata_o = fail_edge;
      AddrErrors:       rdata_o = errors_i;
      AddrCodes:        rdata_o = {fine_i, 2'b00, coarse_i};
      AddrOverride:     rdata_o = override_q;
      AddrTrim:         rdata_o = {selected_override, 2'b00, trim_select_q, 3'b000, selected_code};
      AddrCoarseStart:  rdata_o = {10'b0, coarse_start_q};
      AddrMeasure:      rdata_o = measure_i;
      AddrRestarts:     rdata_o = {restarts_i, 4'b0, timeout_state_i};
      AddrWord:         rdata_o = {4'b0, edges_i, 3'b000, slip_i};
      default:          rdata_o = '0;
    endcase
  end

  assign coarse_override_o    = override_q[5:0];
  assign coarse_override_en_o = override_q[6];
  assign fine_override_en_o   = override_q[7];
  assign fine_override_o      = override_q[15:8];
  assign coarse_start_o       = coarse_start_q;
  assign restart_o            = restart_q;
  assign clear_errors_o       = clear_q;

endmodule
