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
  // The arithmetic of the model's lock_slope: (low - high)^2 - 8 (low + high - 2 centre)(centre - target),
  // worked one bit of span and offset a cycle by shift and add, as two array multipliers
  // would take several times the rest of the logic's area.
  logic [11:0] target;
  logic        monotonic;
  assign target    = 12'(ratio) * 12'(SLOPE_CYCLES);
  assign monotonic = count_low > count_centre && count_centre > count_high;

  logic [14:0] bend_signed;
  logic [12:0] offset_signed;
  assign bend_signed   = 15'(count_low) + 15'(count_high) - 15'({count_centre, 1'b0});
  assign offset_signed = 13'(count_centre) - 13'(target);

  logic [11:0] span, offset;          // low - high, |centre - target|
  logic [15:0] bend_8;                // 8 |low + high - 2 centre|
  logic        subtract;              // the bend term is taken off
  logic signed [31:0] discriminant;  // then the square root's radicand

  // SQUARE ROOT AND DIVISION
  // one result bit a cycle: the 15-bit root of the discriminant, then the 18-bit quotient
  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] MULTIPLY = 3'd1;
  localparam logic [2:0] ROOT     = 3'd2;
  localparam logic [2:0] SETUP    = 3'd3;
  localparam logic [2:0] DIVIDE   = 3'd4;

  logic [2:0]  phase;
  logic [14:0] root;
  logic [17:0] remainder;            // the root's, then the quotient's
  logic [17:0] numerator, quotient;
  logic [4:0]  bit_index;
  logic [19:0] root_shifted, root_trial;
  assign root_shifted = {remainder, discriminant[2 * bit_index + 1 -: 2]};
  assign root_trial   = {3'b0, root, 2'b01};

  logic signed [31:0] square_term, bend_term, accumulated;
  assign square_term = span[bit_index[3:0]] ? 32'(span) : 32'sd0;
  assign bend_term   = offset[bit_index[3:0]] ? 32'(bend_8) : 32'sd0;
  assign accumulated = (discriminant <<< 1) + square_term + (subtract ? -bend_term : bend_term);

  // 4 TRIM_GAIN N + slope reaches 156968 with ratio at 15 (N = 30), so the numerator takes 18 bits
  logic [17:0] divisor;
  logic [18:0] shifted;
  assign divisor = {2'b0, root, 1'b0};
  assign shifted = {remainder, numerator[bit_index]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      bad            <= 1'b0;
      span           <= '0;
      offset         <= '0;
      bend_8         <= '0;
      subtract       <= 1'b0;
      discriminant   <= '0;
      root           <= '0;
      numerator      <= '0;
      quotient       <= '0;
      remainder      <= '0;
      bit_index      <= '0;
    end else if (start) begin
      bad            <= !monotonic;
      busy           <= monotonic;
      done           <= !monotonic;
      phase          <= monotonic ? MULTIPLY : IDLE;
      span           <= count_low - count_high;
      offset         <= offset_signed[12] ? 12'(-offset_signed) : offset_signed[11:0];
      bend_8         <= {bend_signed[14] ? 13'(-bend_signed) : bend_signed[12:0], 3'b000};
      subtract       <= bend_signed[14] == offset_signed[12];
      discriminant   <= '0;
      root           <= '0;
      remainder      <= '0;
      quotient       <= '0;
      bit_index      <= 5'd11;
    end else if (phase == MULTIPLY) begin
      // most significant bit first: twice the sum so far, then this bit's terms
      if (bit_index == 5'd0) begin
        // no real root: the radicand is zero and so is the slope
        discriminant <= accumulated > 0 ? accumulated : '0;
        phase        <= ROOT;
        bit_index <= 5'd14;
      end else begin
        discriminant <= accumulated;
        bit_index    <= bit_index - 5'd1;
      end
    end else if (phase == ROOT) begin
      if (root_shifted >= root_trial) begin
        remainder <= 18'(root_shifted - root_trial);
        root      <= {root[13:0], 1'b1};
      end else begin
        remainder <= 18'(root_shifted);
        root      <= {root[13:0], 1'b0};
      end
      if (bit_index == 5'd0)
        phase <= SETUP;
      else
        bit_index <= bit_index - 5'd1;
    end else if (phase == SETUP) begin
      numerator <= 18'(4 * TRIM_GAIN) * 18'({ratio, 1'b0}) + 18'(root);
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
