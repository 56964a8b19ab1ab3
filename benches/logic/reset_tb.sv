// Reset test of pll_logic: outputs must be known after a reset from power-up, mid-search and mid-track,
// and half_en must be low.

`timescale 1ns / 1ps

module reset_tb;

  localparam int SEARCH = 2;
  localparam int TRACK  = 5;
  localparam logic [7:0] CTRL_HALF = 8'h17;   // reset value with half_enable set

  logic        clk_logic = 1'b0;
  logic        clk_count = 1'b0;
  logic        reset_n;                // unknown until the first reset
  logic        above     = 1'b0;
  logic        below     = 1'b0;
  logic        in_window = 1'b1;
  logic [2:0]  coarse;
  logic [15:0] fine;
  logic        force_mid;
  logic        pump_en;
  logic        half_en;
  logic [3:0]  reg_addr  = 4'd0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;

  int unknowns = 0;
  int checks   = 0;

  pll_logic dut (.*);

  // 62.5 MHz logic clock and a count clock slightly slow of it
  always #8 clk_logic = !clk_logic;
  always #8.05 clk_count = !clk_count;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int total = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        total++;
    return total;
  endfunction

  // Every output, and the read port at every address
  task automatic sample_outputs(output int found);
    found = unknown_bits({13'b0, coarse}, 3) + unknown_bits(fine, 16)
            + unknown_bits({15'b0, force_mid}, 1) + unknown_bits({15'b0, pump_en}, 1)
            + unknown_bits({15'b0, half_en}, 1);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      found += unknown_bits({8'b0, reg_rdata}, 8);
    end
    reg_addr = 4'd0;
  endtask

  // Outputs are sampled with reset held, which finds a flop left out of the
  // reset, and again six cycles after release
  task automatic reset_and_check(input string label);
    int held, released;
    #3;
    reset_n = 1'b0;
    repeat (4) @(posedge clk_logic);
    #2;
    sample_outputs(held);
    check_half_off({label, " in reset"});
    #3;
    reset_n = 1'b1;
    repeat (6) @(posedge clk_logic);
    #2;
    sample_outputs(released);
    check_half_off({label, " after release"});
    $display("%s: %0d unknown output bits in reset, %0d after", label, held, released);
    unknowns += held + released;
    checks++;
  endtask

  // A set bit that survives reset is known, so it needs its own check
  task automatic check_half_off(input string label);
    reg_addr = 4'd0;
    #1;
    if (half_en !== 1'b0 || reg_rdata[4] !== 1'b0)
      $fatal(1, "%s: half_en %b, half_enable reads %b, expected 0", label, half_en, reg_rdata[4]);
  endtask

  task automatic set_half_enable;
    reg_addr  = 4'd0;
    reg_wdata = CTRL_HALF;
    reg_write = 1'b1;
    @(posedge clk_logic);
    #2;
    reg_write = 1'b0;
    reg_wdata = 8'd0;
    #1;
    if (half_en !== 1'b1 || reg_rdata !== CTRL_HALF)
      $fatal(1, "half_en %b and ctrl %h after writing %h", half_en, reg_rdata, CTRL_HALF);
  endtask

  task automatic read_state(output int value);
    reg_addr = 4'd7;
    #1;
    value = int'(reg_rdata);
    reg_addr = 4'd0;
  endtask

  task automatic run_until(input int target, input int limit);
    int value;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clk_logic);
      #2;
      read_state(value);
      if (value == target)
        return;
    end
    $fatal(1, "state %0d not reached within %0d cycles", target, limit);
  endtask

  initial begin
    // Power-up
    reset_and_check("power-up");

    // Mid-search
    run_until(SEARCH, 200);
    set_half_enable();
    repeat (200) @(posedge clk_logic);
    run_until(SEARCH, 1);
    reset_and_check("search");

    // Mid-track
    run_until(TRACK, 2000);
    set_half_enable();
    repeat (300) @(posedge clk_logic);
    run_until(TRACK, 1);
    reset_and_check("track");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule
