// APB registers of the byte

module zss_regs #(
  parameter int LANES = 9
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // APB
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [7:0]           paddr,
  input  logic [31:0]          pwdata,
  output logic [31:0]          prdata,
  output logic                 pready,
  output logic                 pslverr,

  // settings
  output logic                 dbi_enable,
  output logic                 oe_force,
  output logic                 prbs_write,
  output logic                 prbs_check,
  output logic [1:0]           capture_phase,
  output logic [6:0]           drive_up,
  output logic [6:0]           drive_down,
  output logic [4:0]           duty_code,
  output logic [7:0]           timeout_limit,
  output logic [8:0]           ui_codes,
  output logic [3:0]           read_latency,
  output logic [3:0]           word_latency,
  output logic [8*LANES-1:0]   delay_codes,
  output logic [4*LANES-1:0]   slips,
  output logic [6*LANES-1:0]   vref_codes,
  output logic [7*LANES-1:0]   trim_rise,
  output logic [7*LANES-1:0]   trim_fall,

  // commands, one-cycle pulses
  output logic                 start_cal,
  output logic                 start_train,
  output logic                 start_recentre,
  output logic                 clear_prbs,
  output logic                 start_zq,
  output logic                 start_duty,

  // recalibration requests, set by a Vref write
  output logic [LANES-1:0]     vref_written,
  output logic [LANES-1:0]     cal_request,
  input  logic [LANES-1:0]     cal_taken,

  // results of calibration
  input  logic                 cal_commit,
  input  logic [LANES-1:0]     cal_lanes,
  input  logic [7*LANES-1:0]   cal_trim_rise,
  input  logic [7*LANES-1:0]   cal_trim_fall,
  input  logic [2*LANES-1:0]   cal_fail_in,

  // results of training and re-centring
  input  logic                 train_commit,
  input  logic                 align_commit,
  input  logic [8*LANES-1:0]   train_codes,
  input  logic [4*LANES-1:0]   train_slips,
  input  logic [1:0]           train_phase,
  input  logic [3:0]           train_latency,
  input  logic [8*LANES-1:0]   train_widths,
  input  logic [15:0]          train_clocks,
  input  logic                 train_clocks_load,
  input  logic [15:0]          recentre_clocks,
  input  logic                 recentre_clocks_load,

  // status
  input  logic                 cal_busy,
  input  logic                 train_busy,
  input  logic                 set_timeout,
  input  logic                 set_read_during_cal,
  input  logic                 set_train_done,
  input  logic                 set_train_fail,
  input  logic [LANES-1:0]     lane_fail,
  input  logic [8*LANES-1:0]   prbs_errors,

  // ZQ and duty trim
  input  logic                 zq_busy,
  input  logic                 zq_done,
  input  logic                 zq_fail_in,
  input  logic [6:0]           zq_up,
  input  logic [6:0]           zq_down,
  input  logic [6:0]           zq_trim,
  input  logic [6:0]           dcdet_trim,
  input  logic                 duty_busy,
  input  logic                 duty_done,
  input  logic                 duty_fail_in,
  input  logic [4:0]           duty_result,
  input  logic [5:0]           duty_straight,
  input  logic [5:0]           duty_swapped,
  output logic                 cal_due
);

  localparam logic [7:0] A_CONTROL   = 8'h00;
  localparam logic [7:0] A_COMMAND   = 8'h04;
  localparam logic [7:0] A_STATUS    = 8'h08;
  localparam logic [7:0] A_CAL_FAIL  = 8'h0C;
  localparam logic [7:0] A_DRIVE     = 8'h10;
  localparam logic [7:0] A_TIMEOUT   = 8'h14;
  localparam logic [7:0] A_UI_CODES  = 8'h18;
  localparam logic [7:0] A_LATENCY   = 8'h1C;
  localparam logic [7:0] A_CLOCKS    = 8'h20;
  localparam logic [7:0] A_LANE_FAIL = 8'h24;
  localparam logic [7:0] A_DUTY      = 8'h28;
  localparam logic [7:0] A_LANE      = 8'h40;
  localparam logic [7:0] A_TRIM      = 8'h80;
  localparam logic [7:0] A_PRBS      = 8'hC0;

  logic                 write_access;
  logic [5:0]           word_index;
  logic [3:0]           lane_index;
  logic [1:0]           region;
  logic [1:0]           byte_offset;
  logic                 lane_valid;

  logic                 read_during_cal;
  logic                 strobe_timeout;
  logic                 train_done;
  logic                 train_fail;
  logic                 zq_fail;
  logic                 duty_fail;
  logic [2*LANES-1:0]   cal_fail;
  logic [2*LANES-1:0]   cal_fail_next;
  logic [LANES-1:0]     lane_failed;
  logic [15:0]          train_clocks_q;
  logic [15:0]          recentre_clocks_q;

  assign pready       = 1'b1;
  assign write_access = psel && penable && pwrite;
  assign word_index   = paddr[7:2];
  assign lane_index   = paddr[5:2];
  assign region       = paddr[7:6];
  assign byte_offset  = paddr[1:0];
  assign lane_valid   = lane_index < LANES;

  // Decode the address
  always_comb begin
    pslverr = 1'b0;
    if (psel && penable && byte_offset != 2'b00)
      pslverr = 1'b1;
    else if (psel && penable) begin
      case (region)
        2'b00: pslverr = word_index > A_DUTY[7:2];
        default: pslverr = !lane_valid;
      endcase
    end
  end

  // Command pulses
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_cal      <= 1'b0;
      start_train    <= 1'b0;
      start_recentre <= 1'b0;
      clear_prbs     <= 1'b0;
      start_zq       <= 1'b0;
      start_duty     <= 1'b0;
    end else begin
      start_cal      <= write_access && paddr == A_COMMAND && pwdata[0];
      start_train    <= write_access && paddr == A_COMMAND && pwdata[1];
      start_recentre <= write_access && paddr == A_COMMAND && pwdata[2];
      clear_prbs     <= write_access && paddr == A_COMMAND && pwdata[4];
      start_zq       <= write_access && paddr == A_COMMAND && pwdata[5];
      start_duty     <= write_access && paddr == A_COMMAND && pwdata[6];
    end
  end

  // Settings written by software
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dbi_enable    <= 1'b0;
      oe_force      <= 1'b0;
      prbs_write    <= 1'b0;
      prbs_check    <= 1'b0;
      timeout_limit <= 8'd64;
      ui_codes      <= 9'd0;
      read_latency  <= 4'd2;
    end else if (write_access) begin
      case (paddr)
        A_CONTROL: begin
          dbi_enable <= pwdata[0];
          oe_force   <= pwdata[1];
          prbs_write <= pwdata[2];
          prbs_check <= pwdata[3];
        end
        A_TIMEOUT:  timeout_limit <= pwdata[7:0];
        A_UI_CODES: ui_codes      <= pwdata[8:0];
        A_LATENCY:  read_latency  <= pwdata[3:0];
        default: ;
      endcase
    end
  end

  // Select the addressed lane as an AND-OR, cheaper than a chain of multiplexers
  logic [7:0] lane_code, lane_width, lane_errors;
  logic [3:0] lane_slip;
  logic [5:0] lane_vref;
  logic [6:0] lane_trim_rise, lane_trim_fall;

  always_comb begin
    lane_code      = '0;
    lane_width     = '0;
    lane_errors    = '0;
    lane_slip      = '0;
    lane_vref      = '0;
    lane_trim_rise = '0;
    lane_trim_fall = '0;
    for (int i = 0; i < LANES; i++)
      if (lane_index == 4'(i)) begin
        lane_code      = lane_code | delay_codes[8*i +: 8];
        lane_width     = lane_width | train_widths[8*i +: 8];
        lane_errors    = lane_errors | prbs_errors[8*i +: 8];
        lane_slip      = lane_slip | slips[4*i +: 4];
        lane_vref      = lane_vref | vref_codes[6*i +: 6];
        lane_trim_rise = lane_trim_rise | trim_rise[7*i +: 7];
        lane_trim_fall = lane_trim_fall | trim_fall[7*i +: 7];
      end
  end

  // A write that changes a lane's Vref tap asks for that lane's recalibration
  always_comb
    for (int i = 0; i < LANES; i++)
      vref_written[i] = write_access && region == 2'b01 && lane_index == 4'(i) && lane_vref != pwdata[17:12];

  // A write sets the request again, also in the clock in which a calibration takes it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_request <= '0;
    else        cal_request <= (cal_request & ~cal_taken) | vref_written;
  end

  // Flags after a commit: those of the calibrated lanes, the others kept
  always_comb
    for (int i = 0; i < LANES; i++)
      cal_fail_next[2*i +: 2] = cal_lanes[i] ? cal_fail_in[2*i +: 2] : cal_fail[2*i +: 2];

  // Codes written by software, calibration or training
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay_codes   <= '0;
      slips         <= '0;
      vref_codes    <= {LANES{6'd32}};
      trim_rise     <= '0;
      trim_fall     <= '0;
      capture_phase <= 2'd0;
      word_latency  <= 4'd0;
      drive_up      <= 7'd48;
      drive_down    <= 7'd48;
      duty_code     <= 5'd0;
      cal_due       <= 1'b0;
    end else begin
      if (write_access && paddr == A_LATENCY) begin
        word_latency  <= pwdata[11:8];
        capture_phase <= pwdata[13:12];
      end

      if (write_access && paddr == A_DRIVE) begin
        drive_up   <= pwdata[6:0];
        drive_down <= pwdata[14:8];
      end
      if (write_access && paddr == A_DUTY)
        duty_code <= pwdata[4:0];

      // Take the codes of a ZQ calibration or duty trim that succeeded
      if (zq_done && !zq_fail_in) begin
        drive_up   <= zq_up;
        drive_down <= zq_down;
      end
      if (duty_done && !duty_fail_in)
        duty_code <= duty_result;

      if (|vref_written)
        cal_due <= 1'b1;
      for (int i = 0; i < LANES; i++) begin
        if (write_access && region == 2'b01 && lane_index == 4'(i)) begin
          delay_codes[8*i +: 8] <= pwdata[7:0];
          slips[4*i +: 4]       <= pwdata[11:8];
          vref_codes[6*i +: 6]  <= pwdata[17:12];
        end
        if (write_access && region == 2'b10 && lane_index == 4'(i)) begin
          trim_rise[7*i +: 7] <= pwdata[6:0];
          trim_fall[7*i +: 7] <= pwdata[14:8];
        end
      end

      // Take the trims of the calibrated lanes. cal_due clears once no slicer of the byte is flagged
      // and no lane waits for its recalibration.
      for (int i = 0; i < LANES; i++)
        if (cal_commit && cal_lanes[i]) begin
          trim_rise[7*i +: 7] <= cal_trim_rise[7*i +: 7];
          trim_fall[7*i +: 7] <= cal_trim_fall[7*i +: 7];
        end
      if (cal_commit && !(|cal_fail_next) && !(|cal_request) && !(|vref_written))
        cal_due <= 1'b0;
      if (train_commit)
        delay_codes <= train_codes;
      if (align_commit) begin
        slips         <= train_slips;
        capture_phase <= train_phase;
        word_latency  <= train_latency;
      end
    end
  end

  // Status flags, sticky until cleared
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_during_cal   <= 1'b0;
      strobe_timeout    <= 1'b0;
      train_done        <= 1'b0;
      train_fail        <= 1'b0;
      cal_fail          <= '0;
      lane_failed       <= '0;
      train_clocks_q    <= '0;
      recentre_clocks_q <= '0;
      zq_fail           <= 1'b0;
      duty_fail         <= 1'b0;
    end else begin
      if (write_access && paddr == A_COMMAND && pwdata[3]) begin
        read_during_cal <= 1'b0;
        strobe_timeout  <= 1'b0;
        train_done      <= 1'b0;
        train_fail      <= 1'b0;
        lane_failed     <= '0;
        zq_fail         <= 1'b0;
        duty_fail       <= 1'b0;
      end
      if (zq_done)   zq_fail   <= zq_fail_in;
      if (duty_done) duty_fail <= duty_fail_in;
      if (start_train || start_recentre) begin
        train_done  <= 1'b0;
        train_fail  <= 1'b0;
        lane_failed <= '0;
      end
      if (set_read_during_cal) read_during_cal <= 1'b1;
      if (set_timeout)         strobe_timeout  <= 1'b1;
      if (set_train_done)      train_done      <= 1'b1;
      if (set_train_fail) begin
        train_fail  <= 1'b1;
        lane_failed <= lane_fail;
      end
      if (cal_commit)           cal_fail          <= cal_fail_next;
      if (train_clocks_load)    train_clocks_q    <= train_clocks;
      if (recentre_clocks_load) recentre_clocks_q <= recentre_clocks;
    end
  end

  // Read data
  always_comb begin
    prdata = 32'd0;
    case (region)
      2'b00: begin
        case (paddr)
          A_CONTROL:   prdata = {28'd0, prbs_check, prbs_write, oe_force, dbi_enable};
          A_STATUS:    prdata = {20'd0, duty_fail, duty_busy, zq_fail, zq_busy, |cal_fail, train_fail, train_done,
                                 strobe_timeout, read_during_cal, cal_due, train_busy, cal_busy};
          A_CAL_FAIL:  prdata = 32'(cal_fail);
          A_DRIVE:     prdata = {9'd0, zq_trim, 1'b0, drive_down, 1'b0, drive_up};
          A_TIMEOUT:   prdata = {24'd0, timeout_limit};
          A_UI_CODES:  prdata = {23'd0, ui_codes};
          A_LATENCY:   prdata = {18'd0, capture_phase, word_latency, 4'd0, read_latency};
          A_CLOCKS:    prdata = {recentre_clocks_q, train_clocks_q};
          A_LANE_FAIL: prdata = 32'(lane_failed);
          A_DUTY:      prdata = {1'b0, dcdet_trim, 2'd0, duty_swapped, 2'd0, duty_straight, 3'd0, duty_code};
          default:     prdata = 32'd0;
        endcase
      end
      2'b01:   prdata = {14'd0, lane_vref, lane_slip, lane_code};
      2'b10:   prdata = {8'd0, lane_width, 1'b0, lane_trim_fall, 1'b0, lane_trim_rise};
      default: prdata = {24'd0, lane_errors};
    endcase
  end

endmodule
