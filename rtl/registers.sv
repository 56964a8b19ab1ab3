// Register block on clk_logic, with a combinational read port.
// Setting force_codes copies the live codes into the forced ones, so that
// forcing moves nothing until a new code is written. Status bits lost_lock and
// ref_lost are sticky and clear when 1 is written to them. While the watchdog
// holds stalled, the status reads as it will once clk_logic returns.

module registers (
  input  logic       clk,
  input  logic       reset_n,

  // Port
  input  logic [3:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // Control
  output logic       enable,
  output logic       auto_restart,
  output logic       track_enable,
  output logic       force_codes,
  output logic       half_enable,
  output logic [2:0] coarse_force,
  output logic [4:0] fine_force,

  // Live values
  input  logic [2:0] coarse,
  input  logic [4:0] fine_code,
  input  logic [7:0] last_count,
  input  logic [2:0] state,
  input  logic       lock,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       fine_limit,
  input  logic       above,
  input  logic       below,
  input  logic       lost_lock_set,
  input  logic       ref_lost_set,
  input  logic       stalled        // clk_count domain
);

  localparam logic [3:0] ADDR_CTRL         = 4'd0;
  localparam logic [3:0] ADDR_COARSE_FORCE = 4'd1;
  localparam logic [3:0] ADDR_FINE_FORCE   = 4'd2;
  localparam logic [3:0] ADDR_STATUS       = 4'd3;
  localparam logic [3:0] ADDR_COARSE       = 4'd4;
  localparam logic [3:0] ADDR_FINE         = 4'd5;
  localparam logic [3:0] ADDR_COUNT        = 4'd6;
  localparam logic [3:0] ADDR_STATE        = 4'd7;

  logic lost_lock;
  logic ref_lost;
  logic write_ctrl;
  logic write_status;
  logic [7:0] status;

  assign write_ctrl   = reg_write && reg_addr == ADDR_CTRL;
  assign write_status = reg_write && reg_addr == ADDR_STATUS;

  // Control and forced codes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable       <= 1'b1;
      auto_restart <= 1'b1;
      track_enable <= 1'b1;
      force_codes  <= 1'b0;
      half_enable  <= 1'b0;
      coarse_force <= 3'd4;
      fine_force   <= 5'd8;
    end else begin
      if (write_ctrl) begin
        enable       <= reg_wdata[0];
        auto_restart <= reg_wdata[1];
        track_enable <= reg_wdata[2];
        force_codes  <= reg_wdata[3];
        half_enable  <= reg_wdata[4];
      end

      if (write_ctrl && reg_wdata[3] && !force_codes) begin
        coarse_force <= coarse;
        fine_force   <= fine_code;
      end else if (reg_write && reg_addr == ADDR_COARSE_FORCE) begin
        coarse_force <= reg_wdata[2:0];
      end else if (reg_write && reg_addr == ADDR_FINE_FORCE) begin
        fine_force <= (reg_wdata > 8'd16) ? 5'd16 : reg_wdata[4:0];
      end
    end

  // Sticky status, a new event wins over a clear in the same cycle
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lost_lock <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      if (lost_lock_set)
        lost_lock <= 1'b1;
      else if (write_status && reg_wdata[1])
        lost_lock <= 1'b0;

      if (ref_lost_set)
        ref_lost <= 1'b1;
      else if (write_status && reg_wdata[2])
        ref_lost <= 1'b0;
    end

  assign status = {below, above, fine_limit, cal_fail, cal_done,
                   ref_lost || stalled, lost_lock || stalled, lock && !stalled};

  // Read
  always_comb
    case (reg_addr)
      ADDR_CTRL:         reg_rdata = {3'b0, half_enable, force_codes, track_enable, auto_restart, enable};
      ADDR_COARSE_FORCE: reg_rdata = {5'b0, coarse_force};
      ADDR_FINE_FORCE:   reg_rdata = {3'b0, fine_force};
      ADDR_STATUS:       reg_rdata = status;
      ADDR_COARSE:       reg_rdata = {5'b0, coarse};
      ADDR_FINE:         reg_rdata = {3'b0, fine_code};
      ADDR_COUNT:        reg_rdata = last_count;
      ADDR_STATE:        reg_rdata = {5'b0, state};
      default:           reg_rdata = 8'h00;
    endcase

endmodule
