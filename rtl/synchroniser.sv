// Two-flop synchroniser for asynchronous inputs, one pair of flip-flops a bit.
module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synced
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first  <= '0;
      synced <= '0;
    end else begin
      first  <= data;
      synced <= first;
    end

endmodule
