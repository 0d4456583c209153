// Divider edges counted on divclk and carried to refclk in Gray code.
module divcount (
  input  logic       refclk,
  input  logic       divclk,
  input  logic       rst_n,
  input  logic [3:0] div_phase,   // divide-by-two edges since divclk rose, latched at refclk's fall
  input  logic [3:0] ratio,       // divide-by-two edges a divider edge
  output logic [5:0] delta        // divide-by-two edges in the last reference cycle
);

  logic [9:0] count, gray;
  logic [9:0] sync_first, sync_second;
  logic [9:0] binary, last_binary;
  logic [3:0] phase_now, phase_last;

  // DIVCLK DOMAIN
  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 10'd1;
      gray  <= (count + 10'd1) ^ ((count + 10'd1) >> 1);
    end

  // GRAY CROSSING
  // Both stages sample on refclk's fall. div_phase is held one cycle longer below, so the
  // edge count and the phase always belong to the same falling edge.
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= gray;
      sync_second <= sync_first;
    end

  always_comb begin
    binary[9] = sync_second[9];
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ sync_second[bit_index];
  end

  // HALF-EDGE DELTA
  // div_phase is read at the rising edge, midway between the falls, where it is steady.
  logic [9:0] divider_step, half_edges;
  assign divider_step = binary - last_binary;
  assign half_edges   = divider_step * ratio + 10'(phase_now) - 10'(phase_last);

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      phase_now    <= '0;
      phase_last   <= '0;
      last_binary  <= '0;
      delta        <= '0;
    end else begin
      phase_now    <= div_phase;
      phase_last   <= phase_now;
      last_binary  <= binary;
      delta        <= half_edges[5:0];
    end

endmodule
