// Reference watchdog, clocked by clk_count, which keeps running when the
// reference stops. It watches a heartbeat flop that clk_logic toggles every
// cycle, and eight clk_count cycles without a change set stalled. The top uses
// stalled to clear lock and pump_en without waiting for clk_logic. stalled is
// held until the logic domain has seen it and the heartbeat is back, so a short
// stop is never missed.

module ref_watchdog (
  input  logic clk_logic,
  input  logic logic_reset_n,
  input  logic clk_count,
  input  logic count_reset_n,
  output logic stalled,        // clk_count domain
  output logic stall_seen      // clk_logic domain
);

  localparam int LIMIT = 8;

  logic       heartbeat;
  logic       heartbeat_sync;
  logic       heartbeat_last;
  logic       acknowledge_sync;
  logic [3:0] quiet_cycles;
  logic       quiet;

  // Heartbeat
  always_ff @(posedge clk_logic or negedge logic_reset_n)
    if (!logic_reset_n)
      heartbeat <= 1'b0;
    else
      heartbeat <= !heartbeat;

  sync_bits heartbeat_synchroniser (
    .clk      (clk_count),
    .reset_n  (count_reset_n),
    .async_in (heartbeat),
    .sync_out (heartbeat_sync)
  );

  // Quiet-cycle count and stall flag
  assign quiet = (heartbeat_sync == heartbeat_last);

  always_ff @(posedge clk_count or negedge count_reset_n)
    if (!count_reset_n) begin
      heartbeat_last <= 1'b0;
      quiet_cycles   <= '0;
      stalled        <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_sync;
      if (!quiet)
        quiet_cycles <= '0;
      else if (quiet_cycles != 4'(LIMIT))
        quiet_cycles <= quiet_cycles + 1'b1;

      if (quiet && quiet_cycles == 4'(LIMIT - 1))
        stalled <= 1'b1;
      else if (acknowledge_sync && quiet_cycles != 4'(LIMIT))
        stalled <= 1'b0;
    end

  // Handshake back to the logic domain
  sync_bits stall_synchroniser (
    .clk      (clk_logic),
    .reset_n  (logic_reset_n),
    .async_in (stalled),
    .sync_out (stall_seen)
  );

  sync_bits acknowledge_synchroniser (
    .clk      (clk_count),
    .reset_n  (count_reset_n),
    .async_in (stall_seen),
    .sync_out (acknowledge_sync)
  );

endmodule
