// Start-up sequence from reset to lock, with relock on loss.
module sequencer #(
  parameter int BIAS_CYCLES = 64,
  parameter int CLOSE_CYCLES = 32,   // the pump's references settle after the trim's last code step
  parameter int LOCK_CYCLES = 1024   // wait for lock before failing
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,          // restart from the search
  input  logic       relock,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       trim_done,
  input  logic       trim_bad,
  input  logic       locked,
  input  logic       lost,
  output logic       bias_en,
  output logic       div_rstb,
  output logic       preset_en,
  output logic       pump_en,
  output logic       lock_active,
  output logic       search_start,
  output logic       trim_start,
  output logic [3:0] state
);

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] TRIM    = 4'd3;
  localparam logic [3:0] CLOSE   = 4'd4;
  localparam logic [3:0] WAIT    = 4'd5;
  localparam logic [3:0] LOCKED  = 4'd6;
  localparam logic [3:0] LOST    = 4'd7;
  localparam logic [3:0] FAILED  = 4'd8;

  logic [10:0] timer;
  logic        started;        // the search or trim has been kicked and has left done

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      started      <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      started      <= 1'b0;
      timer        <= timer + 11'd1;

      if (!enable)
        state <= OFF;
      else if (start && state != OFF && state != BIAS) begin
        state        <= SEARCH;
        search_start <= 1'b1;
        started      <= 1'b1;
      end else
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
          end
          BIAS:
            if (timer == 11'(BIAS_CYCLES - 1)) begin
              state        <= SEARCH;
              search_start <= 1'b1;
              started      <= 1'b1;
            end
          SEARCH:
            if (!started && search_done) begin
              if (search_failed)
                state <= FAILED;
              else begin
                state      <= TRIM;
                trim_start <= 1'b1;
                started    <= 1'b1;
              end
            end
          TRIM:
            if (!started && trim_done) begin
              state <= trim_bad ? FAILED : CLOSE;
              timer <= '0;
            end
          CLOSE:
            if (timer == 11'(CLOSE_CYCLES - 1)) begin
              state <= WAIT;
              timer <= '0;
            end
          WAIT:
            if (locked)
              state <= LOCKED;
            else if (timer == 11'(LOCK_CYCLES - 1))
              state <= FAILED;
          LOCKED:
            if (lost) begin
              if (relock) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                started      <= 1'b1;
              end else
                state <= LOST;
            end
          default: ;
        endcase
    end

  assign bias_en     = state != OFF;
  assign div_rstb    = state != OFF && state != BIAS;
  assign preset_en   = state == SEARCH || state == TRIM || state == CLOSE;
  assign pump_en     = state == WAIT || state == LOCKED || state == LOST;
  assign lock_active = state == WAIT || state == LOCKED;

endmodule
