// Reset test input that must not compile.

module reset_tb;
  logic value
endmodule
