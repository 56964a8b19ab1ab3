// Feedback count over a window timed by clk_logic.
// The Gray count from the clk_count domain passes through two flops and is
// decoded to binary. The value captured at start is subtracted from the one at
// stop, and the difference saturates at 255. Both ends see the same
// synchroniser delay, which therefore cancels.

module count_window #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] gray_async,
  input  logic             start,
  input  logic             stop,
  output logic [7:0]       count,       // running count, valid on the stop cycle
  output logic [7:0]       last_count
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] start_value;
  logic [WIDTH-1:0] difference;

  sync_bits #(.WIDTH(WIDTH)) gray_synchroniser (
    .clk      (clk),
    .reset_n  (reset_n),
    .async_in (gray_async),
    .sync_out (gray_sync)
  );

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign binary[i] = ^gray_sync[WIDTH-1:i];
  end

  // Saturated difference
  assign difference = binary - start_value;
  assign count = (difference > WIDTH'(255)) ? 8'd255 : difference[7:0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_value <= '0;
      last_count  <= '0;
    end else begin
      if (start)
        start_value <= binary;
      if (stop)
        last_count <= count;
    end

endmodule
