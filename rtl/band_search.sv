// Band search: successive approximation, the bracket check and the chosen band's slope counts.
module band_search #(
  parameter int SETTLE_CYCLES = 8,
  parameter int SEARCH_CYCLES = 16,
  parameter int SLOPE_CYCLES  = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  ratio,
  input  logic [5:0]  delta,
  input  logic        override,
  input  logic [3:0]  override_band,
  output logic [3:0]  band,
  output logic [1:0]  tap,            // {sel1, sel0}
  output logic        busy,
  output logic        done,
  output logic        failed,
  output logic        fail_high,
  output logic [11:0] count_low,
  output logic [11:0] count_centre,
  output logic [11:0] count_high
);

  localparam logic [1:0] TAP_LOW    = 2'b00;
  localparam logic [1:0] TAP_CENTRE = 2'b01;
  localparam logic [1:0] TAP_HIGH   = 2'b10;

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] APPROXIMATE = 4'd1;
  localparam logic [3:0] BAND_ZERO   = 4'd2;
  localparam logic [3:0] CHOSEN_LOW  = 4'd3;
  localparam logic [3:0] CHOSEN_HIGH = 4'd4;
  localparam logic [3:0] NEXT_LOW    = 4'd5;
  localparam logic [3:0] NEXT_HIGH   = 4'd6;
  localparam logic [3:0] DECIDE      = 4'd7;
  localparam logic [3:0] FORCED_LOW  = 4'd8;
  localparam logic [3:0] FORCED_HIGH = 4'd9;
  localparam logic [3:0] SLOPE_MID   = 4'd10;
  localparam logic [3:0] SLOPE_END   = 4'd11;

  localparam int SCALE = SLOPE_CYCLES / SEARCH_CYCLES;

  logic [3:0]  step;
  logic [1:0]  bit_index;
  logic [3:0]  found;             // successive approximation result
  logic        found_any;
  logic [8:0]  timer;
  logic [11:0] count;
  logic        counted;
  logic [11:0] chosen_mid, chosen_low, chosen_high;
  logic [11:0] next_mid, next_low, next_high;
  logic [11:0] slope_mid;
  logic        has_next;

  logic [11:0] target, slope_target;
  assign target       = 12'(ratio) * 12'(SEARCH_CYCLES);
  assign slope_target = 12'(ratio) * 12'(SLOPE_CYCLES);

  // COUNT WINDOW
  logic [11:0] count_sum;
  logic        not_above;       // the trial band is at or below the target
  logic        slope_count;
  assign count_sum   = count + {6'b0, delta};
  assign not_above   = count_sum <= target;
  assign slope_count = step == SLOPE_MID || step == SLOPE_END;
  assign counted     = busy && step != DECIDE &&
                       timer == 9'(SETTLE_CYCLES + (slope_count ? SLOPE_CYCLES : SEARCH_CYCLES) - 1);

  // BRACKET AND CENTRING
  logic        chosen_brackets, next_brackets, next_better;
  logic [11:0] chosen_margin, next_margin;
  logic [23:0] chosen_score, next_score;

  assign chosen_brackets = chosen_low >= target && chosen_high <= target;
  assign next_brackets   = has_next && next_low >= target && next_high <= target;
  assign chosen_margin   = (chosen_low - target < target - chosen_high) ? chosen_low - target : target - chosen_high;
  assign next_margin     = (next_low - target < target - next_high) ? next_low - target : target - next_high;
  // margins compared as fractions of each band's reach, cross-multiplied
  assign chosen_score    = chosen_margin * (next_low - next_high);
  assign next_score      = next_margin * (chosen_low - chosen_high);
  assign next_better     = next_brackets && (!chosen_brackets || next_score > chosen_score);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      bit_index    <= 2'd3;
      found        <= '0;
      found_any    <= 1'b0;
      timer        <= '0;
      count        <= '0;
      band         <= '0;
      tap          <= TAP_CENTRE;
      busy         <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
      fail_high    <= 1'b0;
      chosen_mid   <= '0;
      chosen_low   <= '0;
      chosen_high  <= '0;
      next_mid     <= '0;
      next_low     <= '0;
      next_high    <= '0;
      slope_mid    <= '0;
      has_next     <= 1'b0;
      count_low    <= '0;
      count_centre <= '0;
      count_high   <= '0;
    end else if (start) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      failed    <= 1'b0;
      fail_high <= 1'b0;
      timer     <= '0;
      count     <= '0;
      tap       <= TAP_CENTRE;
      found     <= '0;
      found_any <= 1'b0;
      has_next  <= 1'b0;
      bit_index <= 2'd3;
      if (override) begin
        step <= FORCED_LOW;
        band <= override_band;
        tap  <= TAP_LOW;
      end else begin
        step <= APPROXIMATE;
        band <= 4'b1000;
      end
    end else if (busy && step != DECIDE) begin
      // settle at the tap, then add up the divide-by-two edges
      timer <= timer + 9'd1;
      if (timer >= 9'(SETTLE_CYCLES))
        count <= count_sum;

      if (counted) begin
        timer      <= '0;
        count      <= '0;
        case (step)
          APPROXIMATE: begin
            if (not_above) begin
              found      <= band;
              found_any  <= 1'b1;
              chosen_mid <= count_sum;
            end else
              next_mid <= count_sum;
            if (bit_index != 2'd0) begin
              bit_index <= bit_index - 2'd1;
              band      <= (not_above ? band : found) | (4'b0001 << (bit_index - 2'd1));
            end else if (not_above || found_any) begin
              step <= CHOSEN_LOW;
              band <= not_above ? band : found;
              tap  <= TAP_LOW;
            end else begin
              // R3-15: the approximation never counts band 0 at the centre tap
              step <= BAND_ZERO;
              band <= 4'd0;
            end
          end
          BAND_ZERO: begin
            chosen_mid <= count_sum;
            step       <= CHOSEN_LOW;
            tap        <= TAP_LOW;
          end
          CHOSEN_LOW: begin
            chosen_low <= count_sum;
            step       <= CHOSEN_HIGH;
            tap        <= TAP_HIGH;
          end
          CHOSEN_HIGH: begin
            chosen_high <= count_sum;
            if (chosen_mid <= target && band != 4'd15) begin
              step     <= NEXT_LOW;
              band     <= band + 4'd1;
              tap      <= TAP_LOW;
              has_next <= 1'b1;
            end else begin
              step <= DECIDE;
              tap  <= TAP_CENTRE;
            end
          end
          NEXT_LOW: begin
            next_low <= count_sum;
            step     <= NEXT_HIGH;
            tap      <= TAP_HIGH;
          end
          NEXT_HIGH: begin
            next_high <= count_sum;
            step      <= DECIDE;
            tap       <= TAP_CENTRE;
            band      <= band - 4'd1;
          end
          FORCED_LOW: begin
            chosen_low <= count_sum;
            step       <= FORCED_HIGH;
            tap        <= TAP_HIGH;
          end
          FORCED_HIGH: begin
            count_low  <= 12'(chosen_low * SCALE);
            count_high <= 12'(count_sum * SCALE);
            step       <= SLOPE_MID;
            tap        <= TAP_CENTRE;
          end
          // The lock point's half window is picked on the long centre count, the one
          // that the trim picks it on.
          SLOPE_MID: begin
            slope_mid <= count_sum;
            step      <= SLOPE_END;
            tap       <= (slope_target >= count_sum) ? TAP_LOW : TAP_HIGH;
          end
          SLOPE_END: begin
            count_centre <= slope_mid;
            if (tap == TAP_LOW)
              count_low <= count_sum;
            else
              count_high <= count_sum;
            step <= IDLE;
            tap  <= TAP_CENTRE;
            busy <= 1'b0;
            done <= 1'b1;
          end
          default: step <= IDLE;
        endcase
      end
    end else if (busy) begin
      // DECIDE
      // The end tap that the slope counts skip keeps the bracket count, scaled, for the
      // trim's check that the counts fall.
      if (next_better) begin
        band         <= band + 4'd1;
        count_centre <= 12'(next_mid * SCALE);
        count_low    <= 12'(next_low * SCALE);
        count_high   <= 12'(next_high * SCALE);
      end else begin
        count_centre <= 12'(chosen_mid * SCALE);
        count_low    <= 12'(chosen_low * SCALE);
        count_high   <= 12'(chosen_high * SCALE);
      end
      if (!chosen_brackets && !next_brackets) begin
        busy      <= 1'b0;
        done      <= 1'b1;
        step      <= IDLE;
        failed    <= 1'b1;
        fail_high <= (has_next ? next_low : chosen_low) < target;
      end else
        step <= SLOPE_MID;
    end

endmodule
