// Control logic of the haytank-clock PLL.
// The sequencer runs on clk_logic and calibrates the coarse band from a count
// of clk_count edges, then closes the loop and tracks drift with the fine bank.
// clk_count clocks only the Gray counter and the reference watchdog, and every
// asynchronous input passes through two flops before the sequencer sees it.

module pll_logic (
  input  logic        clk_logic,   // ref / 4, 62.5 MHz
  input  logic        clk_count,   // fb / 4, about 62.5 MHz
  input  logic        reset_n,     // asserted asynchronously, released synchronously inside
  input  logic        above,       // window comparators, asynchronous
  input  logic        below,
  input  logic        in_window,   // lock flop, asynchronous
  output logic [2:0]  coarse,      // binary; a higher code is slower
  output logic [15:0] fine,        // thermometer: fine[i] = (i < fine_code), fine_code 0..16; a higher code is slower
  output logic        force_mid,   // holds vctrl at vdd/2 during settle and search
  output logic        pump_en,
  output logic        half_en,     // tails of the half-rate output buffer
  input  logic [3:0]  reg_addr,    // register port on clk_logic
  input  logic        reg_write,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata    // combinational read of reg_addr
);

  localparam int COUNT_WIDTH = 10;

  logic                   logic_reset_n;
  logic                   count_reset_n;
  logic                   above_sync, below_sync, in_window_sync;
  logic [COUNT_WIDTH-1:0] gray;
  logic                   window_start, window_stop;
  logic [7:0]             count, last_count;
  logic                   stalled, stall_seen;
  logic                   enable, auto_restart, track_enable, force_codes, half_enable;
  logic [2:0]             coarse_force;
  logic [4:0]             fine_force;
  logic [4:0]             fine_code;
  logic [2:0]             state;
  logic                   lock, cal_done, cal_fail, fine_limit;
  logic                   lost_lock_set, ref_lost_set;
  logic                   pump_request;

  // Resets
  reset_sync logic_reset (
    .clk          (clk_logic),
    .reset_n      (reset_n),
    .sync_reset_n (logic_reset_n)
  );

  reset_sync count_reset (
    .clk          (clk_count),
    .reset_n      (reset_n),
    .sync_reset_n (count_reset_n)
  );

  // Comparator and lock flop inputs
  sync_bits #(.WIDTH(3)) input_synchroniser (
    .clk      (clk_logic),
    .reset_n  (logic_reset_n),
    .async_in ({above, below, in_window}),
    .sync_out ({above_sync, below_sync, in_window_sync})
  );

  // Feedback count
  gray_counter #(.WIDTH(COUNT_WIDTH)) counter (
    .clk     (clk_count),
    .reset_n (count_reset_n),
    .gray    (gray)
  );

  count_window #(.WIDTH(COUNT_WIDTH)) window (
    .clk        (clk_logic),
    .reset_n    (logic_reset_n),
    .gray_async (gray),
    .start      (window_start),
    .stop       (window_stop),
    .count      (count),
    .last_count (last_count)
  );

  // Reference watchdog
  ref_watchdog watchdog (
    .clk_logic     (clk_logic),
    .logic_reset_n (logic_reset_n),
    .clk_count     (clk_count),
    .count_reset_n (count_reset_n),
    .stalled       (stalled),
    .stall_seen    (stall_seen)
  );

  // Sequencer
  sequencer control (
    .clk           (clk_logic),
    .reset_n       (logic_reset_n),
    .enable        (enable),
    .auto_restart  (auto_restart),
    .track_enable  (track_enable),
    .force_codes   (force_codes),
    .coarse_force  (coarse_force),
    .fine_force    (fine_force),
    .above         (above_sync),
    .below         (below_sync),
    .in_window     (in_window_sync),
    .stall_seen    (stall_seen),
    .count         (count),
    .window_start  (window_start),
    .window_stop   (window_stop),
    .coarse        (coarse),
    .fine_code     (fine_code),
    .fine          (fine),
    .force_mid     (force_mid),
    .pump_en       (pump_request),
    .state         (state),
    .lock          (lock),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .fine_limit    (fine_limit),
    .lost_lock_set (lost_lock_set),
    .ref_lost_set  (ref_lost_set)
  );

  // The watchdog opens the pump without clk_logic, which has stopped with the reference
  assign pump_en = pump_request && !stalled;

  // Registers
  registers register_file (
    .clk           (clk_logic),
    .reset_n       (logic_reset_n),
    .reg_addr      (reg_addr),
    .reg_write     (reg_write),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .auto_restart  (auto_restart),
    .track_enable  (track_enable),
    .force_codes   (force_codes),
    .half_enable   (half_enable),
    .coarse_force  (coarse_force),
    .fine_force    (fine_force),
    .coarse        (coarse),
    .fine_code     (fine_code),
    .last_count    (last_count),
    .state         (state),
    .lock          (lock),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .fine_limit    (fine_limit),
    .above         (above_sync),
    .below         (below_sync),
    .lost_lock_set (lost_lock_set),
    .ref_lost_set  (ref_lost_set),
    .stalled       (stalled)
  );

  assign half_en = half_enable;

endmodule
