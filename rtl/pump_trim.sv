// Pump code from the band's gain at the lock point of the quadratic through the three tap counts.
module pump_trim #(
  parameter int TRIM_GAIN        = 1090,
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
  output logic [11:0] slope,          // twice the counts over a half window at the lock point
  output logic [7:0]  code,
  output logic [7:0]  icp
);

  // DISCRIMINANT
  // The arithmetic of the model's lock_slope: (low - high)^2 - 8 (low + high - 2 centre)(centre - target)
  logic        [11:0] target;
  logic               monotonic;
  logic signed [13:0] span, offset;
  logic signed [14:0] bend;
  logic signed [31:0] discriminant;
  assign target       = 12'(ratio) * 12'(SLOPE_CYCLES);
  assign monotonic    = count_low > count_centre && count_centre > count_high;
  assign span         = 14'(count_low) - 14'(count_high);
  assign bend         = 15'(count_low) + 15'(count_high) - 15'({count_centre, 1'b0});
  assign offset       = 14'(count_centre) - 14'(target);
  assign discriminant = 32'(span) * 32'(span) - 32'(8) * 32'(bend) * 32'(offset);

  // SQUARE ROOT AND DIVISION
  // one result bit a cycle: the 15-bit root of the discriminant, then the 18-bit quotient
  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] ROOT   = 2'd1;
  localparam logic [1:0] SETUP  = 2'd2;
  localparam logic [1:0] DIVIDE = 2'd3;

  logic [1:0]  phase;
  logic [29:0] radicand;
  logic [14:0] root;
  logic [17:0] root_remainder;
  logic [4:0]  bit_index;
  logic [19:0] root_shifted, root_trial;
  assign root_shifted = {root_remainder, radicand[2 * bit_index + 1 -: 2]};
  assign root_trial   = {3'b0, root, 2'b01};

  // 4 TRIM_GAIN N + slope reaches 156968 with ratio at 15 (N = 30), so the numerator takes 18 bits
  logic [17:0] numerator, quotient, remainder, divisor;
  logic [18:0] shifted;
  assign shifted = {remainder, numerator[bit_index]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      bad            <= 1'b0;
      radicand       <= '0;
      root           <= '0;
      root_remainder <= '0;
      numerator      <= '0;
      quotient       <= '0;
      remainder      <= '0;
      divisor        <= '0;
      bit_index      <= '0;
    end else if (start) begin
      bad            <= !monotonic;
      busy           <= monotonic;
      done           <= !monotonic;
      phase          <= monotonic ? ROOT : IDLE;
      radicand       <= discriminant > 0 ? discriminant[29:0] : '0;
      root           <= '0;
      root_remainder <= '0;
      quotient       <= '0;
      bit_index      <= 5'd14;
    end else if (phase == ROOT) begin
      if (root_shifted >= root_trial) begin
        root_remainder <= 18'(root_shifted - root_trial);
        root           <= {root[13:0], 1'b1};
      end else begin
        root_remainder <= 18'(root_shifted);
        root           <= {root[13:0], 1'b0};
      end
      if (bit_index == 5'd0)
        phase <= SETUP;
      else
        bit_index <= bit_index - 5'd1;
    end else if (phase == SETUP) begin
      numerator <= 18'(4 * TRIM_GAIN) * 18'({ratio, 1'b0}) + 18'(root);
      divisor   <= {2'b0, root, 1'b0};
      remainder <= '0;
      bit_index <= 5'd17;
      if (root == '0) begin
        // no slope at the lock point: the code goes to its top
        quotient <= '1;
        phase    <= IDLE;
        busy     <= 1'b0;
        done     <= 1'b1;
      end else
        phase <= DIVIDE;
    end else if (phase == DIVIDE) begin
      // restoring division
      if (shifted >= {1'b0, divisor}) begin
        remainder           <= 18'(shifted - {1'b0, divisor});
        quotient[bit_index] <= 1'b1;
      end else
        remainder <= shifted[17:0];
      if (bit_index == 5'd0) begin
        phase <= IDLE;
        busy  <= 1'b0;
        done  <= 1'b1;
      end else
        bit_index <= bit_index - 5'd1;
    end

  assign slope = root > 15'd4095 ? 12'd4095 : root[11:0];

  always_comb
    if (quotient < 18'(ICP_FIXED_CODES))
      code = '0;
    else if (quotient > 18'(ICP_FIXED_CODES + 255))
      code = 8'd255;
    else
      code = 8'(quotient - 18'(ICP_FIXED_CODES));

  assign icp = override ? override_code : code;

endmodule
