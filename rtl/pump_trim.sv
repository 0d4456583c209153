// Pump code from the band's measured gain over the half window that holds the target.
module pump_trim #(
  parameter int TRIM_GAIN        = 1035,
  parameter int ICP_FIXED_CODES  = 24,
  parameter int SLOPE_CYCLES     = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  ratio,
  input  logic [11:0] count_low,
  input  logic [11:0] count_centre,
  input  logic [11:0] count_high,
  input  logic        override,
  input  logic [7:0]  override_code,
  output logic        busy,
  output logic        done,
  output logic        bad,            // tap counts do not fall from the low tap to the high tap
  output logic [11:0] slope,
  output logic [7:0]  code,
  output logic [7:0]  icp
);

  // the arithmetic of the model's icp_code: (2 TRIM_GAIN N + slope) / (2 slope) - ICP_FIXED_CODES
  logic [11:0] target;
  logic [11:0] measured_slope;
  logic        monotonic;
  assign target         = 12'(ratio) * 12'(SLOPE_CYCLES);
  assign monotonic      = count_low > count_centre && count_centre > count_high;
  assign measured_slope = (target >= count_centre) ? count_low - count_centre : count_centre - count_high;

  // 2 TRIM_GAIN N + slope reaches 66195 with ratio at 15 (N = 30), so the numerator takes 17 bits
  logic [16:0] numerator, quotient;
  logic [12:0] remainder, divisor;
  logic [4:0]  bit_index;
  logic [13:0] shifted;
  assign shifted = {remainder, numerator[bit_index]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bad       <= 1'b0;
      slope     <= '0;
      numerator <= '0;
      remainder <= '0;
      quotient  <= '0;
      divisor   <= '0;
      bit_index <= '0;
    end else if (start) begin
      bad       <= !monotonic;
      busy      <= monotonic;
      done      <= !monotonic;
      slope     <= measured_slope;
      numerator <= 17'(2 * TRIM_GAIN) * 17'({ratio, 1'b0}) + 17'(measured_slope);
      divisor   <= {measured_slope, 1'b0};
      remainder <= '0;
      quotient  <= '0;
      bit_index <= 5'd16;
    end else if (busy) begin
      // restoring division, one quotient bit a cycle
      if (shifted >= {1'b0, divisor}) begin
        remainder           <= 13'(shifted - {1'b0, divisor});
        quotient[bit_index] <= 1'b1;
      end else
        remainder <= shifted[12:0];
      if (bit_index == 5'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else
        bit_index <= bit_index - 5'd1;
    end

  always_comb
    if (quotient < 17'(ICP_FIXED_CODES))
      code = '0;
    else if (quotient > 17'(ICP_FIXED_CODES + 255))
      code = 8'd255;
    else
      code = 8'(quotient - 17'(ICP_FIXED_CODES));

  assign icp = override ? override_code : code;

endmodule
