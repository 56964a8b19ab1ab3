// Reset test input that stops before printing its counts.

module reset_tb;
  initial begin
    $display("reset_unknowns = 0");
    $fatal(1, "state not reached");
  end
endmodule
