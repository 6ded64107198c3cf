// Coarse code and frequency word steps from a frequency measurement, pipelined over six cycles.
module rx_step #(
  parameter int ErrorWidth      = 18,
  parameter int HarmonicLimit   = 256,
  parameter int CoarseTolerance = 6,
  parameter int CoarseShift     = 6,
  parameter int FineGain        = 304,
  parameter int FineShift       = 3,
  parameter int FineLow         = 'h1000,
  parameter int FineHigh        = 'hef00
) (
  input  logic                         clk_i,
  input  logic                         rst_ni,
  input  logic                         abort_i,     // drops every result in the pipeline
  input  logic                         done_i,
  input  logic                         bad_i,
  input  logic signed [ErrorWidth-1:0] error_i,
  input  logic                         short_i,     // an early fine pass, over a quarter of the periods
  input  logic [15:0]                  word_i,
  output logic                         valid_o,
  output logic                         bad_o,
  output logic                         fast_o,
  output logic                         harmonic_o,
  output logic                         small_o,     // within the coarse tolerance
  output logic [5:0]                   coarse_step_o,
  output logic [15:0]                  word_step_o,
  output logic [15:0]                  word_next_o,
  output logic                         fine_outside_o,
  output logic [15:0]                  error_o      // saturated to 16 bits for the register file
);

  localparam int SizeWidth    = 12;        // a larger error saturates the word step in any pass
  localparam int ProductWidth = SizeWidth + $clog2(FineGain + 1);
  localparam int Stages       = 6;

  // MAGNITUDE
  logic [Stages-1:0]     valid_q, bad_q, fast_q;
  logic                  harmonic_q, small_q, short_q;
  logic [ErrorWidth-1:0] size_q;
  logic [15:0]           error_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_q    <= '0;
      bad_q      <= '0;
      fast_q     <= '0;
      harmonic_q <= 1'b0;
      short_q    <= 1'b0;
      size_q     <= '0;
      error_q    <= '0;
    end else begin
      valid_q <= abort_i ? '0 : {valid_q[Stages-2:0], done_i};
      bad_q   <= {bad_q[Stages-2:0], bad_i};
      fast_q  <= {fast_q[Stages-2:0], error_i > 0};
      short_q <= short_i;
      if (done_i) begin
        harmonic_q <= error_i > ErrorWidth'(HarmonicLimit);
        size_q     <= (error_i > 0) ? ErrorWidth'(error_i) : ErrorWidth'(-error_i);
        if (error_i > ErrorWidth'(32767)) begin
          error_q <= 16'h7fff;
        end else if (error_i < -ErrorWidth'(32768)) begin
          error_q <= 16'h8000;
        end else begin
          error_q <= error_i[15:0];
        end
      end
    end
  end

  // STEPS
  // Product, rounding and saturation each take a cycle.
  logic [ErrorWidth-1:0]   coarse_raw_q;
  logic [ProductWidth-1:0] fine_product_q, fine_raw_q;
  logic [5:0]              coarse_step_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      coarse_raw_q   <= '0;
      fine_product_q <= '0;
      small_q        <= 1'b0;
    end else if (valid_q[0]) begin
      coarse_raw_q   <= (size_q + ErrorWidth'(1 << (CoarseShift - 1))) >> CoarseShift;
      fine_product_q <= (size_q >= ErrorWidth'(1 << SizeWidth)) ? ProductWidth'(1) << (ProductWidth - 1) :
                                                                   ProductWidth'(size_q) * ProductWidth'(FineGain);
      small_q        <= size_q <= ErrorWidth'(CoarseTolerance);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      coarse_step_q <= 6'd1;
      fine_raw_q    <= '0;
    end else if (valid_q[1]) begin
      coarse_step_q <= (coarse_raw_q == '0) ? 6'd1 : (coarse_raw_q > ErrorWidth'(63)) ? 6'd63 : coarse_raw_q[5:0];
      fine_raw_q    <= short_q ? (fine_product_q + ProductWidth'(1 << (FineShift - 3))) >> (FineShift - 2) :
                                 (fine_product_q + ProductWidth'(1 << (FineShift - 1))) >> FineShift;
    end
  end

  // NEXT FREQUENCY WORD
  logic [15:0]        word_step_q, word_next_q;
  logic signed [17:0] word_sum_q;
  logic               fine_outside_q;

  localparam logic signed [17:0] FineLowLimit  = 18'(FineLow);
  localparam logic signed [17:0] FineHighLimit = 18'(FineHigh);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_step_q    <= '0;
      word_sum_q     <= '0;
      word_next_q    <= '0;
      fine_outside_q <= 1'b0;
    end else begin
      if (valid_q[2]) begin
        word_step_q <= (fine_raw_q > ProductWidth'(16'hffff)) ? 16'hffff : fine_raw_q[15:0];
      end
      if (valid_q[3]) begin
        word_sum_q <= fast_q[3] ? $signed({2'b00, word_i}) - $signed({2'b00, word_step_q}) :
                                  $signed({2'b00, word_i}) + $signed({2'b00, word_step_q});
      end
      if (valid_q[4]) begin
        word_next_q    <= word_sum_q[15:0];
        fine_outside_q <= word_sum_q < FineLowLimit || word_sum_q > FineHighLimit;
      end
    end
  end

  assign valid_o        = valid_q[Stages-1];
  assign bad_o          = bad_q[Stages-1];
  assign fast_o         = fast_q[Stages-1];
  assign harmonic_o     = harmonic_q;
  assign small_o        = small_q;
  assign coarse_step_o  = coarse_step_q;
  assign word_step_o    = word_step_q;
  assign word_next_o    = word_next_q;
  assign fine_outside_o = fine_outside_q;
  assign error_o        = error_q;

endmodule
