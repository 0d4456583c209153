// Control logic of the PLL: start-up, band search, pump trim, lock detection and registers.
module pll_ctrl #(
  // The bias bench at ss has nbias at 90% 98.4 ns into the supply ramp, and pload
  // settles to 1% in 4.6 of its 25 ns time constants, 213 ns in all; 64 cycles is 256 ns.
  parameter int BIAS_CYCLES   = 64,
  parameter int SETTLE_CYCLES = 8,
  parameter int SEARCH_CYCLES = 16,
  parameter int SLOPE_CYCLES  = 256,
  parameter int LOCK_CYCLES   = 1024
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        divclk,
  input  logic        div_capture,
  input  logic [3:0]  div_state,
  input  logic        wide,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        bias_en,
  output logic        pump_en,
  output logic        div_rstb,
  output logic [3:0]  band,
  output logic [7:0]  icp,
  output logic [1:0]  nsel,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic        wide_clear,
  output logic        locked,
  output logic        lost
);

  logic        enable, start, relock, band_override, icp_override;
  logic [3:0]  band_value, state, ratio;
  logic [7:0]  icp_value, trim_code;
  logic [5:0]  delta;
  logic        search_start, search_done, search_failed, fail_high;
  logic        trim_start, trim_done, trim_bad;
  logic        lock_active, lost_event;
  logic [11:0] count_low, count_centre, count_high;
  logic [11:0] slope, difference, window_count;
  logic        wide_first, wide_fall, clear_phase, clear_echo;
  logic        vlow_sync, vhigh_sync;

  // RATIO
  // nsel 0, 1 and 2 give N = 16, 18 and 20, counted in divide-by-two edges
  always_comb
    case (nsel)
      2'b01:   ratio = 4'd9;
      2'b10:   ratio = 4'd10;
      default: ratio = 4'd8;
    endcase

  // WIDE FLAG
  // The detector holds the flag until wide_clear rises, which happens just after every fall
  // of refclk, once the first flip-flop has sampled. Each sample then holds the wide pulses
  // since the one before. wide_clear falls at refclk's rise and cannot glitch, because its
  // two flip-flops change on opposite edges.
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      wide_first  <= 1'b0;
      wide_fall   <= 1'b0;
      clear_phase <= 1'b0;
    end else begin
      wide_first  <= wide;
      wide_fall   <= wide_first;
      clear_phase <= !clear_phase;
    end

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      clear_echo <= 1'b0;
    else
      clear_echo <= clear_phase;

  assign wide_clear = clear_phase ^ clear_echo;

  // WINDOW COMPARATORS
  synchroniser #(.WIDTH(2)) window_sync (
    .clk(refclk), .rst_n, .data({vhigh, vlow}), .synced({vhigh_sync, vlow_sync})
  );

  divcount edges (
    .refclk, .divclk, .capture(div_capture), .rst_n, .div_state, .ratio, .delta
  );

  sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .LOCK_CYCLES(LOCK_CYCLES)) control (
    .clk(refclk), .rst_n, .enable, .start, .relock,
    .search_done, .search_failed, .trim_done, .trim_bad,
    .locked, .lost(lost_event),
    .bias_en, .div_rstb, .preset_en, .pump_en, .lock_active,
    .search_start, .trim_start, .state
  );

  band_search #(.SETTLE_CYCLES(SETTLE_CYCLES), .SEARCH_CYCLES(SEARCH_CYCLES), .SLOPE_CYCLES(SLOPE_CYCLES)) search (
    .clk(refclk), .rst_n, .start(search_start), .ratio, .delta,
    .override(band_override), .override_band(band_value),
    .band, .tap(preset_sel), .busy(), .done(search_done),
    .failed(search_failed), .fail_high,
    .count_low, .count_centre, .count_high
  );

  pump_trim #(.SLOPE_CYCLES(SLOPE_CYCLES)) trim (
    .clk(refclk), .rst_n, .start(trim_start), .ratio,
    .count_low, .count_centre, .count_high,
    .override(icp_override), .override_code(icp_value),
    .busy(), .done(trim_done), .bad(trim_bad),
    .slope, .code(trim_code), .icp
  );

  lock_detect detect (
    .clk(refclk), .rst_n, .active(lock_active), .ratio, .delta,
    .wide_fall, .vlow(vlow_sync), .vhigh(vhigh_sync),
    .locked, .lost(lost_event), .difference, .window_count
  );

  regs registers (
    .clk(refclk), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .enable, .start, .nsel, .relock, .band_override, .icp_override, .band_value, .icp_value,
    .locked, .lost_event, .lost, .search_done, .search_failed, .fail_high, .state,
    .band, .icp, .window_count, .difference, .slope, .trim_code
  );

endmodule
