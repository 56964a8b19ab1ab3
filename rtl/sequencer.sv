// Start-up sequencer with the band search, acquisition and drift tracker.
// After a settle with preset codes, the coarse band is found by successive
// approximation on the feedback count, and the loop is closed on the band whose
// count is nearest 128. During acquire a railed vctrl may step the band once,
// and lock follows 64 clean cycles. In track the fine bank follows the window
// comparators one unit per 1024 cycles.

module sequencer (
  input  logic        clk,
  input  logic        reset_n,

  // Control
  input  logic        enable,
  input  logic        auto_restart,
  input  logic        track_enable,
  input  logic        force_codes,
  input  logic [2:0]  coarse_force,
  input  logic [4:0]  fine_force,

  // Synchronised loop status
  input  logic        above,
  input  logic        below,
  input  logic        in_window,
  input  logic        stall_seen,

  // Count window
  input  logic [7:0]  count,
  output logic        window_start,
  output logic        window_stop,

  // Codes and loop switches
  output logic [2:0]  coarse,
  output logic [4:0]  fine_code,
  output logic [15:0] fine,
  output logic        force_mid,
  output logic        pump_en,

  // Status
  output logic [2:0]  state,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        fine_limit,
  output logic        lost_lock_set,
  output logic        ref_lost_set
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] SETTLE  = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] CLOSE   = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;

  localparam logic [9:0] SETTLE_LAST    = 10'd63;
  localparam logic [9:0] WINDOW_START   = 10'd15;
  localparam logic [9:0] WINDOW_LAST    = 10'd143;
  localparam logic [9:0] ACQUIRE_WATCH  = 10'd31;
  localparam logic [9:0] ACQUIRE_LAST   = 10'd511;
  localparam logic [9:0] ACQUIRE_END    = 10'd512;
  localparam logic [9:0] INTERVAL_LAST  = 10'd1023;
  localparam logic [7:0] TARGET         = 8'd128;
  localparam logic [7:0] TOLERANCE      = 8'd4;
  localparam logic [3:0] RAIL_CYCLES    = 4'd8;
  localparam logic [6:0] LOCK_CYCLES    = 7'd64;
  localparam logic [2:0] LOSS_CYCLES    = 3'd4;
  localparam logic [2:0] PRESET_COARSE  = 3'd4;
  localparam logic [4:0] PRESET_FINE    = 5'd8;
  localparam logic [4:0] FINE_MAX       = 5'd16;

  // State
  logic [2:0] state_next;
  logic [9:0] timer, timer_next;
  logic [9:0] interval, interval_next;
  logic       stall_last;
  logic       lock_next, cal_done_next, cal_fail_next, fine_limit_next;

  // Search
  logic [1:0] trial_index, trial_index_next;
  logic [2:0] trial, trial_next;
  logic [2:0] best_code, best_code_next;
  logic [7:0] best_distance, best_distance_next;
  logic [2:0] trial_without_msb;
  logic [2:0] trial_without_mid;
  logic       fast;
  logic [7:0] distance;
  logic       take_trial;
  logic [2:0] merged_code;
  logic [7:0] merged_distance;

  // Acquire and track
  logic       corrected, corrected_next;
  logic [3:0] above_run, above_run_next;
  logic [3:0] below_run, below_run_next;
  logic [6:0] good_run, good_run_next;
  logic [2:0] bad_run, bad_run_next;
  logic       clean;

  // Codes
  logic [2:0]  coarse_request, coarse_next;
  logic [4:0]  fine_request, fine_next;
  logic        fine_step;
  logic [15:0] fine_thermometer;
  logic        start_calibration;
  logic        keep_fail;
  logic        stall_event;

  assign stall_event   = stall_seen && !stall_last;
  assign ref_lost_set  = stall_event;
  assign clean         = in_window && !above && !below;

  assign trial_without_msb = trial & 3'b011;
  assign trial_without_mid = trial & 3'b101;

  // Window count against the target
  assign fast            = count > TARGET;
  assign distance        = fast ? count - TARGET : TARGET - count;
  assign take_trial      = distance < best_distance
                           || (distance == best_distance && trial < best_code);
  assign merged_code     = take_trial ? trial : best_code;
  assign merged_distance = take_trial ? distance : best_distance;

  always_comb begin
    state_next         = state;
    timer_next         = timer;
    interval_next      = (interval == INTERVAL_LAST) ? interval : interval + 1'b1;
    lock_next          = lock;
    cal_done_next      = cal_done;
    cal_fail_next      = cal_fail;
    fine_limit_next    = fine_limit;
    trial_index_next   = trial_index;
    trial_next         = trial;
    best_code_next     = best_code;
    best_distance_next = best_distance;
    corrected_next     = corrected;
    above_run_next     = above_run;
    below_run_next     = below_run;
    good_run_next      = good_run;
    bad_run_next       = bad_run;
    coarse_request     = coarse;
    fine_request       = fine_code;
    fine_step          = 1'b0;
    lost_lock_set      = stall_event;
    window_start       = 1'b0;
    window_stop        = 1'b0;
    start_calibration  = 1'b0;
    keep_fail          = 1'b0;

    if (!enable) begin
      state_next = IDLE;
      lock_next  = 1'b0;
    end else if (stall_event) begin
      // The reference stopped: a count in progress spans the gap, so a search restarts anyway
      lock_next = 1'b0;
      if (state != IDLE && (auto_restart || state == SETTLE || state == SEARCH))
        start_calibration = 1'b1;
    end else begin
      case (state)
        IDLE:
          start_calibration = 1'b1;

        SETTLE: begin
          timer_next = timer + 1'b1;
          if (timer == SETTLE_LAST) begin
            state_next         = SEARCH;
            timer_next         = '0;
            trial_index_next   = '0;
            trial_next         = PRESET_COARSE;
            coarse_request     = PRESET_COARSE;
            best_code_next     = '0;
            best_distance_next = 8'd255;
          end
        end

        SEARCH: begin
          timer_next   = timer + 1'b1;
          window_start = (timer == WINDOW_START);
          if (timer == WINDOW_LAST) begin
            window_stop        = 1'b1;
            timer_next         = '0;
            trial_index_next   = trial_index + 1'b1;
            best_code_next     = merged_code;
            best_distance_next = merged_distance;

            // A fast count keeps the trial bit, since a higher code is slower
            case (trial_index)
              2'd0:    trial_next = (fast ? trial : trial_without_msb) | 3'b010;
              2'd1:    trial_next = (fast ? trial : trial_without_mid) | 3'b001;
              2'd2:    trial_next = fast ? ((trial == 3'd7) ? trial : trial + 1'b1) : trial - 1'b1;
              default: trial_next = merged_code;
            endcase
            coarse_request = trial_next;

            if (trial_index == 2'd3) begin
              state_next    = CLOSE;
              cal_done_next = 1'b1;
              if (merged_distance > TOLERANCE)
                cal_fail_next = 1'b1;
            end
          end
        end

        CLOSE: begin
          state_next     = ACQUIRE;
          timer_next     = '0;
          corrected_next = 1'b0;
          above_run_next = '0;
          below_run_next = '0;
          good_run_next  = '0;
        end

        ACQUIRE: begin
          timer_next    = (timer == ACQUIRE_END) ? timer : timer + 1'b1;
          good_run_next = clean ? good_run + 1'b1 : '0;
          if (timer >= ACQUIRE_WATCH) begin
            above_run_next = above ? ((above_run == RAIL_CYCLES) ? above_run : above_run + 1'b1) : '0;
            below_run_next = below ? ((below_run == RAIL_CYCLES) ? below_run : below_run + 1'b1) : '0;
          end

          // A retry that locks on a good count clears the failure of the attempt before it
          if (clean && good_run == LOCK_CYCLES - 1'b1) begin
            state_next    = TRACK;
            lock_next     = 1'b1;
            cal_fail_next = best_distance > TOLERANCE;
            interval_next = '0;
            good_run_next = '0;
            bad_run_next  = '0;
          end else if (!corrected && above_run_next == RAIL_CYCLES && coarse != 3'd0) begin
            // vctrl high means the oscillator is slow, so move to a faster band
            coarse_request = coarse - 1'b1;
            corrected_next = 1'b1;
            timer_next     = '0;
            above_run_next = '0;
            below_run_next = '0;
            good_run_next  = '0;
          end else if (!corrected && below_run_next == RAIL_CYCLES && coarse != 3'd7) begin
            coarse_request = coarse + 1'b1;
            corrected_next = 1'b1;
            timer_next     = '0;
            above_run_next = '0;
            below_run_next = '0;
            good_run_next  = '0;
          end else if (timer == ACQUIRE_LAST) begin
            cal_fail_next = 1'b1;
            if (auto_restart) begin
              start_calibration = 1'b1;
              keep_fail         = 1'b1;
            end
          end
        end

        TRACK: begin
          bad_run_next  = in_window ? '0 : ((bad_run == LOSS_CYCLES) ? bad_run : bad_run + 1'b1);
          good_run_next = (clean && !lock) ? good_run + 1'b1 : '0;

          if (lock && bad_run_next == LOSS_CYCLES) begin
            lock_next     = 1'b0;
            lost_lock_set = 1'b1;
            if (auto_restart)
              start_calibration = 1'b1;
          end else if (!lock && clean && good_run == LOCK_CYCLES - 1'b1) begin
            lock_next = 1'b1;
          end

          // Drift tracker, vctrl high asks for a faster (lower) fine code
          if (track_enable && !force_codes) begin
            if (above) begin
              if (fine_code == '0)
                fine_limit_next = 1'b1;
              else if (interval == INTERVAL_LAST) begin
                fine_request = fine_code - 1'b1;
                fine_step    = 1'b1;
              end
            end else if (below) begin
              if (fine_code == FINE_MAX)
                fine_limit_next = 1'b1;
              else if (interval == INTERVAL_LAST) begin
                fine_request = fine_code + 1'b1;
                fine_step    = 1'b1;
              end
            end
          end
        end

        default:
          state_next = IDLE;
      endcase
    end

    // New calibration from the settle state
    if (start_calibration) begin
      state_next      = SETTLE;
      timer_next      = '0;
      lock_next       = 1'b0;
      cal_done_next   = 1'b0;
      fine_limit_next = 1'b0;
      coarse_request  = PRESET_COARSE;
      fine_request    = PRESET_FINE;
      fine_step       = 1'b0;
      if (!keep_fail)
        cal_fail_next = 1'b0;
    end

    // Forced codes, the fine code walking one unit per tracker interval
    if (force_codes) begin
      coarse_next = coarse_force;
      fine_next   = fine_code;
      if (interval == INTERVAL_LAST && fine_code != fine_force) begin
        fine_next     = (fine_force > fine_code) ? fine_code + 1'b1 : fine_code - 1'b1;
        interval_next = '0;
      end
    end else begin
      coarse_next = coarse_request;
      fine_next   = fine_request;
      if (fine_step)
        interval_next = '0;
    end
  end

  always_comb
    for (int i = 0; i < 16; i++)
      fine_thermometer[i] = 5'(i) < fine_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      timer         <= '0;
      interval      <= '0;
      stall_last    <= 1'b0;
      lock          <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      fine_limit    <= 1'b0;
      trial_index   <= '0;
      trial         <= PRESET_COARSE;
      best_code     <= '0;
      best_distance <= 8'd255;
      corrected     <= 1'b0;
      above_run     <= '0;
      below_run     <= '0;
      good_run      <= '0;
      bad_run       <= '0;
      coarse        <= PRESET_COARSE;
      fine_code     <= PRESET_FINE;
      fine          <= 16'h00ff;
      force_mid     <= 1'b1;
      pump_en       <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      interval      <= interval_next;
      stall_last    <= stall_seen;
      lock          <= lock_next;
      cal_done      <= cal_done_next;
      cal_fail      <= cal_fail_next;
      fine_limit    <= fine_limit_next;
      trial_index   <= trial_index_next;
      trial         <= trial_next;
      best_code     <= best_code_next;
      best_distance <= best_distance_next;
      corrected     <= corrected_next;
      above_run     <= above_run_next;
      below_run     <= below_run_next;
      good_run      <= good_run_next;
      bad_run       <= bad_run_next;
      coarse        <= coarse_next;
      fine_code     <= fine_next;
      fine          <= fine_thermometer;
      force_mid     <= state_next == IDLE || state_next == SETTLE || state_next == SEARCH;
      pump_en       <= state_next == CLOSE || state_next == ACQUIRE || state_next == TRACK;
    end

endmodule
