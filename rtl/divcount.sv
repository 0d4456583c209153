// Divider edges and the TSPC state, captured together and carried to refclk as one word.
module divcount (
  input  logic       refclk,
  input  logic       divclk,
  input  logic       capture,     // strobe from the state capture, once a reference cycle
  input  logic       rst_n,
  input  logic [3:0] div_state,   // {count1, count0, pre2, pre1}, latched on capture's rise
  input  logic [3:0] ratio,       // divide-by-two edges a divider edge
  output logic [5:0] delta        // divide-by-two edges between the last two captures
);

  localparam int SLOTS = 4;

  logic [9:0]                 count;
  logic [SLOTS-1:0][13:0]     slot;
  logic [1:0]                 write_gray, write_next;
  logic [1:0]                 sync_first, sync_second, read_gray;
  logic [13:0]                word;
  logic [3:0]                 last_state;
  logic [9:0]                 last_count;
  logic [9:0]                 half_edges;

  function automatic logic [1:0] gray_to_index(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  function automatic logic [1:0] index_to_gray(input logic [1:0] index);
    return index ^ (index >> 1);
  endfunction

  // Divide-by-two edges since the divider edge, from the TSPC state. The counter bits
  // step once a prescaler cycle, 2 after the divider edge, and a prescaler cycle lasts
  // three edges where the modulus control stretches it.
  function automatic logic [3:0] phase_of(input logic [3:0] state, input logic [3:0] edges);
    logic [1:0] cycle;
    logic       stretched, valid;
    logic [3:0] start, step;
    cycle     = state[3:2] - 2'd2;
    stretched = (edges == 4'd9 && cycle == 2'd1) || (edges == 4'd10 && cycle <= 2'd1);
    case (edges)
      4'd9:    start = {1'b0, cycle, 1'b0} + (cycle >= 2'd2 ? 4'd1 : 4'd0);
      4'd10:   start = {1'b0, cycle, 1'b0} + (cycle >= 2'd2 ? 4'd2 : {3'd0, cycle[0]});
      default: start = {1'b0, cycle, 1'b0};
    endcase
    valid = 1'b1;
    case (state[1:0])
      2'b01:   step = 4'd0;
      2'b10:   begin step = 4'd1; valid = stretched; end
      2'b00:   step = stretched ? 4'd2 : 4'd1;
      default: begin step = 4'd0; valid = 1'b0; end
    endcase
    // clamp to the ratio, for a state that the ratio never reaches
    if (!valid || start + step >= edges)
      return edges - 4'd1;
    return start + step;
  endfunction

  // DIVCLK DOMAIN
  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= count + 10'd1;

  // CAPTURE DOMAIN
  // The count is taken on capture's fall, the divide-by-two edge after the one on which
  // the state was latched. Both then describe the divider just after the arming edge,
  // because a divider edge launched by the falling strobe's own edge reaches count only a
  // divider delay later. Four slots under a Gray pointer keep each word still for three
  // reference cycles, longer than the pointer takes to cross.
  assign write_next = index_to_gray(gray_to_index(write_gray) + 2'd1);

  always_ff @(negedge capture or negedge rst_n)
    if (!rst_n) begin
      slot       <= '0;
      write_gray <= '0;
    end else begin
      slot[gray_to_index(write_next)] <= {count, div_state};
      write_gray                      <= write_next;
    end

  // POINTER CROSSING
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= write_gray;
      sync_second <= sync_first;
    end

  // HALF-EDGE DELTA
  assign word       = slot[gray_to_index(sync_second)];
  assign half_edges = (word[13:4] - last_count) * ratio
                    + 10'(phase_of(word[3:0], ratio)) - 10'(phase_of(last_state, ratio));

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      read_gray  <= '0;
      last_count <= '0;
      last_state <= '0;
      delta      <= '0;
    end else if (sync_second != read_gray) begin
      read_gray  <= sync_second;
      last_count <= word[13:4];
      last_state <= word[3:0];
      delta      <= half_edges[5:0];
    end else
      delta <= '0;

endmodule
