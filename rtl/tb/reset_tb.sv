// Reset test: every output bit of pll_ctrl must be known once reset is asserted.
`timescale 1ps / 1ps
module reset_tb;

  logic        refclk = 1'b0, rst_n = 1'b1, divclk = 1'b0, div_capture = 1'b0;
  logic [3:0]  div_state = '0;
  logic        wide = 1'b0, vlow = 1'b0, vhigh = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  // output nets, written by the bench from the port list of pll_ctrl
  `include "reset_outputs.svh"

  pll_ctrl dut (.*);

  always #2000 refclk = !refclk;
  always #222 divclk = !divclk;
  always #1000 div_capture = !div_capture;

  // OUTPUT BITS SEEN UNKNOWN
  logic [OUTPUT_BITS-1:0] unknown = '0;
  task automatic check();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #900 check();
    repeat (3) @(posedge refclk);
    #100 check();
    rst_n = 1'b1;
    // every register address read back after release
    for (int address = 0; address <= 8'h1C; address += 4) begin
      @(negedge refclk) begin
        paddr = 8'(address);
        psel  = 1'b1;
      end
      @(negedge refclk) penable = 1'b1;
      @(negedge refclk) begin
        check();
        psel    = 1'b0;
        penable = 1'b0;
      end
    end
    repeat (20) begin
      @(negedge refclk);
      check();
    end
    if (unknown != '0)
      $display("unknown output bits %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
