// APB register block on refclk.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  // CONTROL
  output logic        enable,
  output logic        start,
  output logic [1:0]  nsel,
  output logic        relock,
  output logic        band_override,
  output logic        icp_override,
  output logic [3:0]  band_value,
  output logic [7:0]  icp_value,
  // STATUS
  input  logic        locked,
  input  logic        lost_event,
  output logic        lost,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic        fail_high,
  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [7:0]  icp,
  input  logic [11:0] window_count,
  input  logic [11:0] difference,
  input  logic [11:0] slope,
  input  logic [7:0]  trim_code
);

  localparam logic [31:0] ID_VALUE = 32'h5051_0001;

  localparam logic [7:0] ID     = 8'h00;
  localparam logic [7:0] CTRL   = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] BAND   = 8'h0C;
  localparam logic [7:0] ICP    = 8'h10;
  localparam logic [7:0] COUNT  = 8'h14;
  localparam logic [7:0] TRIM   = 8'h18;

  logic write;
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      start         <= 1'b0;
      nsel          <= 2'b00;
      relock        <= 1'b0;
      band_override <= 1'b0;
      icp_override  <= 1'b0;
      band_value    <= '0;
      icp_value     <= '0;
      lost          <= 1'b0;
    end else begin
      start <= 1'b0;
      if (write && paddr == CTRL) begin
        enable        <= pwdata[0];
        start         <= pwdata[1];
        nsel          <= pwdata[3:2];
        relock        <= pwdata[4];
        band_override <= pwdata[5];
        icp_override  <= pwdata[6];
      end
      if (write && paddr == BAND)
        band_value <= pwdata[11:8];
      if (write && paddr == ICP)
        icp_value <= pwdata[15:8];

      // lost is sticky and cleared by writing 1
      if (lost_event)
        lost <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])
        lost <= 1'b0;
    end

  always_comb
    case (paddr)
      ID:      prdata = ID_VALUE;
      CTRL:    prdata = {25'b0, icp_override, band_override, relock, nsel, 1'b0, enable};
      STATUS:  prdata = {20'b0, state, 3'b0, fail_high, search_failed, search_done, lost, locked};
      BAND:    prdata = {20'b0, band_value, 4'b0, band};
      ICP:     prdata = {16'b0, icp_value, icp};
      COUNT:   prdata = {4'b0, difference, 4'b0, window_count};
      TRIM:    prdata = {8'b0, trim_code, 4'b0, slope};
      default: prdata = '0;
    endcase

endmodule
