// Lock and loss of lock from the running edge difference, the wide-pulse flag and the window comparators.
module lock_detect #(
  parameter int WINDOW_CYCLES = 32,
  parameter int QUIET_WINDOWS = 4,
  parameter int LOSS_CYCLES   = 16,
  parameter int MOVE_LIMIT    = 2    // divide-by-two edges
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,          // loop closed
  input  logic [3:0]  ratio,
  input  logic [5:0]  delta,
  input  logic        wide_fall,       // wide through two flip-flops on refclk's fall
  input  logic        vlow,
  input  logic        vhigh,
  output logic        locked,
  output logic        lost,            // one-cycle pulse
  output logic [11:0] difference,      // divide-by-two edges against the reference since the loop closed
  output logic [11:0] window_count     // divide-by-two edges in the last window
);

  logic [4:0]  cycle;
  logic [2:0]  quiet;
  logic [4:0]  bad_run;
  logic        window_bad;
  logic [11:0] anchor, window_sum, moved_by;
  logic        moved, bad;

  assign moved_by = difference - anchor;
  assign moved    = !(moved_by[11] ? (moved_by > 12'(-MOVE_LIMIT)) : (moved_by < 12'(MOVE_LIMIT)));
  assign bad      = moved || wide_fall || vlow || vhigh;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      quiet        <= '0;
      bad_run      <= '0;
      window_bad   <= 1'b0;
      anchor       <= '0;
      window_sum   <= '0;
      window_count <= '0;
      difference   <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else if (!active) begin
      cycle      <= '0;
      quiet      <= '0;
      bad_run    <= '0;
      window_bad <= 1'b0;
      anchor     <= '0;
      window_sum <= '0;
      difference <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else begin
      difference <= difference + 12'(delta) - 12'(ratio);
      lost       <= 1'b0;

      // WINDOWS
      cycle      <= cycle + 5'd1;
      window_sum <= window_sum + 12'(delta);
      window_bad <= window_bad || bad;
      if (cycle == 5'(WINDOW_CYCLES - 1)) begin
        window_count <= window_sum + 12'(delta);
        window_sum   <= '0;
        window_bad   <= 1'b0;
        if (!locked) begin
          if (window_bad || bad) begin
            quiet  <= '0;
            anchor <= difference;
          end else if (quiet == 3'(QUIET_WINDOWS - 1)) begin
            quiet  <= '0;
            locked <= 1'b1;
          end else
            quiet <= quiet + 3'd1;
        end
      end

      // LOSS
      // A lone wide pulse is allowed; a flag that stays up, or an edge difference that
      // stays moved, for LOSS_CYCLES cycles ends the lock.
      if (locked) begin
        if (!bad)
          bad_run <= '0;
        else if (bad_run == 5'(LOSS_CYCLES - 1)) begin
          bad_run <= '0;
          locked  <= 1'b0;
          lost    <= 1'b1;
          anchor  <= difference;
        end else
          bad_run <= bad_run + 5'd1;
      end
    end

endmodule
