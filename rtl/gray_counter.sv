// Free-running count of clk_count edges, published as a registered Gray code.

module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Gray comes straight from a flop so that only one bit moves per edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

endmodule
