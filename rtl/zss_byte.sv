// Byte of eight DQ lanes and DBI

module zss_byte #(
  parameter int IDLE_CYCLES = 16   // word clocks after the last read before the strobe is taken as parked
) (
  input  logic          wclk,
  input  logic          ph180,
  input  logic          rst_n,

  // APB
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [7:0]    paddr,
  input  logic [31:0]   pwdata,
  output logic [31:0]   prdata,
  output logic          pready,
  output logic          pslverr,

  // controller
  input  logic [127:0]  wr_data,
  input  logic          wr_valid,
  input  logic          rd_req,
  output logic [127:0]  rd_data,
  output logic          rd_valid,

  // memory commands
  output logic          mem_rd,
  output logic          mem_train_rd,

  // write side
  output logic [35:0]   wr_nibble,
  output logic [6:0]    drv_up,
  output logic [6:0]    drv_down,
  output logic          drv_oe,
  output logic          wdqs_run,

  // ZQ and duty trim
  output logic          zq_en,
  output logic          zq_cal,
  output logic          zq_sel,
  output logic [6:0]    zq_up,
  output logic [6:0]    zq_down,
  output logic [6:0]    zq_trim,
  input  logic          zq_cmp,
  output logic [4:0]    duty_code,
  output logic          dcdet_en,
  output logic          dcdet_cal,
  output logic          dcdet_swap,
  output logic [6:0]    dcdet_trim,
  input  logic          dcdet_q,

  // read side
  output logic [71:0]   dly_code,
  output logic [62:0]   trim_rise,
  output logic [62:0]   trim_fall,
  output logic [53:0]   vref_code,
  output logic          cal,
  output logic          div_rst,
  input  logic [8:0]    rclk,
  input  logic [35:0]   rd_q
);

  localparam int LANES = 9;

  // Registers
  logic         dbi_enable, oe_force, prbs_write, prbs_check_set, prbs_check;
  logic [1:0]   reg_phase;
  logic [7:0]   timeout_limit;
  logic [8:0]   ui_codes;
  logic [3:0]   read_latency, word_latency;
  logic [71:0]  reg_codes;
  logic [35:0]  reg_slips;
  logic [62:0]  reg_trim_rise, reg_trim_fall;
  logic         start_cal, start_train, start_recentre, clear_prbs;
  logic         set_timeout, set_read_during_cal;
  logic         start_zq, start_duty;
  logic [4:0]   reg_duty;

  // ZQ and duty trim
  logic         zq_busy, zq_done, zq_fail;
  logic         duty_busy, duty_done, duty_fail;
  logic [4:0]   duty_test, duty_result;
  logic [5:0]   duty_straight, duty_swapped;

  // Calibration and training
  logic         cal_start, cal_abort, cal_commit;
  logic [8:0]   vref_written, cal_request, cal_taken, cal_lanes;
  logic         idle_gap;
  logic         cal_busy, cal_done, cal_answer;
  logic [17:0]  cal_fail;
  logic [62:0]  cal_trim_rise, cal_trim_fall;
  logic [8:0]   count_request, count_fine, count_answer;
  logic [62:0]  count_ones_rise, count_ones_fall;
  logic         drive_codes, drive_alignment;
  logic [71:0]  train_codes;
  logic [35:0]  train_slips;
  logic [1:0]   train_phase;
  logic         train_waiting, train_progress, train_busy;
  logic         train_read;
  logic         train_commit, align_commit, train_done, train_fail;
  logic [71:0]  train_widths;
  logic [3:0]   train_latency;
  logic [8:0]   lane_fail;
  logic [15:0]  train_clocks, recentre_clocks;
  logic         train_clocks_load, recentre_clocks_load;

  // Read path
  logic [35:0]  slips;
  logic [1:0]   phase;
  logic [35:0]  arrived;
  logic [35:0]  nibbles;
  logic [143:0] lane_words;
  logic [8:0]   load_toggles;
  logic [143:0] word;
  logic         word_valid;
  logic [127:0] read_data;
  logic [71:0]  prbs_errors;
  logic [4:0]   prbs_settle;
  logic         prbs_monitor;
  logic         errors_sampled;
  logic [26:0]  wrong_counts;
  logic [44:0]  word_errors;
  logic [8:0]   rrst_n;
  logic [8:0]   gather_rst_n;

  // Write path
  logic [127:0] write_data;
  logic         write_valid;
  logic [143:0] write_word;
  logic [15:0]  prbs_bits;
  logic [3:0]   write_rst;
  logic [2:0]   write_active;

  // Strobe activity and time-out
  logic [4:0]   idle_count;
  logic         strobe_idle;
  logic [15:0]  expected;
  logic         read_due;
  logic [3:0]   reads_waiting;
  logic         deliver;
  logic [7:0]   stalled;
  logic         timeout;

  zss_regs #(.LANES(LANES)) regs (
    .clk                 (wclk),
    .rst_n               (rst_n),
    .psel                (psel),
    .penable             (penable),
    .pwrite              (pwrite),
    .paddr               (paddr),
    .pwdata              (pwdata),
    .prdata              (prdata),
    .pready              (pready),
    .pslverr             (pslverr),
    .dbi_enable          (dbi_enable),
    .oe_force            (oe_force),
    .prbs_write          (prbs_write),
    .prbs_check          (prbs_check_set),
    .capture_phase       (reg_phase),
    .drive_up            (drv_up),
    .drive_down          (drv_down),
    .duty_code           (reg_duty),
    .timeout_limit       (timeout_limit),
    .ui_codes            (ui_codes),
    .read_latency        (read_latency),
    .word_latency        (word_latency),
    .delay_codes         (reg_codes),
    .slips               (reg_slips),
    .vref_codes          (vref_code),
    .trim_rise           (reg_trim_rise),
    .trim_fall           (reg_trim_fall),
    .start_cal           (start_cal),
    .start_train         (start_train),
    .start_recentre      (start_recentre),
    .clear_prbs          (clear_prbs),
    .start_zq            (start_zq),
    .start_duty          (start_duty),
    .vref_written        (vref_written),
    .cal_request         (cal_request),
    .cal_taken           (cal_taken),
    .cal_commit          (cal_commit),
    .cal_lanes           (cal_lanes),
    .cal_trim_rise       (cal_trim_rise),
    .cal_trim_fall       (cal_trim_fall),
    .cal_fail_in         (cal_fail),
    .train_commit        (train_commit),
    .align_commit        (align_commit),
    .train_codes         (train_codes),
    .train_slips         (train_slips),
    .train_phase         (train_phase),
    .train_latency       (train_latency),
    .train_widths        (train_widths),
    .train_clocks        (train_clocks),
    .train_clocks_load   (train_clocks_load),
    .recentre_clocks     (recentre_clocks),
    .recentre_clocks_load(recentre_clocks_load),
    .cal_busy            (cal),
    .train_busy          (train_busy && !cal),
    .set_timeout         (set_timeout),
    .set_read_during_cal (set_read_during_cal),
    .set_train_done      (train_done),
    .set_train_fail      (train_fail),
    .lane_fail           (lane_fail),
    .prbs_errors         (prbs_errors),
    .zq_busy             (zq_busy),
    .zq_done             (zq_done),
    .zq_fail_in          (zq_fail),
    .zq_up               (zq_up),
    .zq_down             (zq_down),
    .zq_trim             (zq_trim),
    .dcdet_trim          (dcdet_trim),
    .duty_busy           (duty_busy),
    .duty_done           (duty_done),
    .duty_fail_in        (duty_fail),
    .duty_result         (duty_result),
    .duty_straight       (duty_straight),
    .duty_swapped        (duty_swapped),
    .cal_due             ()
  );

  zss_wcal wcal (
    .clk           (wclk),
    .rst_n         (rst_n),
    .start_zq      (start_zq),
    .start_duty    (start_duty),
    .zq_cmp        (zq_cmp),
    .zq_en         (zq_en),
    .zq_cal        (zq_cal),
    .zq_sel        (zq_sel),
    .zq_up         (zq_up),
    .zq_down       (zq_down),
    .zq_trim       (zq_trim),
    .dcdet_q       (dcdet_q),
    .dcdet_en      (dcdet_en),
    .dcdet_cal     (dcdet_cal),
    .dcdet_swap    (dcdet_swap),
    .dcdet_trim    (dcdet_trim),
    .duty_test     (duty_test),
    .zq_busy       (zq_busy),
    .duty_busy     (duty_busy),
    .zq_done       (zq_done),
    .zq_fail       (zq_fail),
    .duty_done     (duty_done),
    .duty_fail     (duty_fail),
    .duty_result   (duty_result),
    .duty_straight (duty_straight),
    .duty_swapped  (duty_swapped)
  );

  // The serialisers take the duty search's code while it runs
  assign duty_code = duty_busy ? duty_test : reg_duty;

  zss_train #(.LANES(LANES)) train (
    .clk                 (wclk),
    .rst_n               (rst_n),
    .rclk                (rclk),
    .rrst_n              (rrst_n),
    .nibbles             (nibbles),
    .prbs_monitor        (prbs_monitor),
    .wrong_counts        (wrong_counts),
    .start_cal           (start_cal),
    .start_train         (start_train),
    .start_recentre      (start_recentre),
    .timeout             (timeout),
    .cal_request         (cal_request),
    .vref_written        (vref_written),
    .idle_gap            (idle_gap),
    .cal_taken           (cal_taken),
    .cal_lanes           (cal_lanes),
    .ui_codes            (ui_codes),
    .read_latency        (read_latency),
    .codes_now           (reg_codes),
    .cal_mode            (cal),
    .cal_start           (cal_start),
    .cal_abort           (cal_abort),
    .cal_done            (cal_done),
    .cal_answer          (cal_answer),
    .cal_commit          (cal_commit),
    .word                (word),
    .word_valid          (word_valid),
    .drive_codes         (drive_codes),
    .drive_alignment     (drive_alignment),
    .codes               (train_codes),
    .slips               (train_slips),
    .phase               (train_phase),
    .train_read          (train_read),
    .waiting             (train_waiting),
    .progress            (train_progress),
    .busy                (train_busy),
    .train_commit        (train_commit),
    .align_commit        (align_commit),
    .widths              (train_widths),
    .latency             (train_latency),
    .done                (train_done),
    .fail                (train_fail),
    .lane_fail           (lane_fail),
    .train_clocks        (train_clocks),
    .train_clocks_load   (train_clocks_load),
    .recentre_clocks     (recentre_clocks),
    .recentre_clocks_load(recentre_clocks_load)
  );

  // Codes to the analog side: the sequencers' own while they run, else the registers
  assign dly_code = drive_codes ? train_codes : reg_codes;
  assign slips    = drive_alignment ? train_slips : reg_slips;
  assign phase    = drive_alignment ? train_phase : reg_phase;

  for (genvar i = 0; i < LANES; i++) begin : lane
    logic [1:0] rclk_reset;

    // Release the strobe-domain logic on the lane's own clock
    always_ff @(posedge rclk[i] or negedge rst_n) begin
      if (!rst_n) rclk_reset <= '0;
      else        rclk_reset <= {rclk_reset[0], 1'b1};
    end
    assign rrst_n[i] = rclk_reset[1];

    // Restart the 4:16 count at the first strobe edge of every burst. The reset is released
    // from the word clock while the strobe is parked, so no strobe edge comes near it, and a
    // synchroniser would cost the first two loads that a single-word read needs.
    assign gather_rst_n[i] = !strobe_idle;

    zss_rd4to16 gather (
      .rclk       (rclk[i]),
      .rst_n      (gather_rst_n[i]),
      .q          (rd_q[4*i +: 4]),
      .phase      (phase),
      .arrived    (arrived[4*i +: 4]),
      .nibble     (nibbles[4*i +: 4]),
      .word       (lane_words[16*i +: 16]),
      .load_toggle(load_toggles[i]),
      .wrong_count(wrong_counts[3*i +: 3]),
      .word_errors(word_errors[5*i +: 5])
    );

    // Offset calibration counters of the lane's two slicers
    zss_calcount ofscal (
      .clk          (wclk),
      .rst_n        (rst_n),
      .request      (count_request[i]),
      .fine         (count_fine[i]),
      .rclk         (rclk[i]),
      .rrst_n       (rrst_n[i]),
      .bits         (arrived[4*i +: 4]),
      .answer_event (count_answer[i]),
      .ones_rise    (count_ones_rise[7*i +: 7]),
      .ones_fall    (count_ones_fall[7*i +: 7])
    );

    assign trim_rise[7*i +: 7] = cal_busy && cal_lanes[i] ? cal_trim_rise[7*i +: 7] : reg_trim_rise[7*i +: 7];
    assign trim_fall[7*i +: 7] = cal_busy && cal_lanes[i] ? cal_trim_fall[7*i +: 7] : reg_trim_fall[7*i +: 7];

    // Count the lane's PRBS7 errors a word at a time, saturating at 255. The error sum is sampled
    // like the lane word and added a clock later, because the sum's path from the strobe domain has
    // only 600 ps.
    logic [4:0] sampled_errors;
    logic [8:0] error_sum;

    always_ff @(posedge wclk)
      sampled_errors <= word_errors[5*i +: 5];

    assign error_sum = 9'(prbs_errors[8*i +: 8]) + 9'(sampled_errors);

    always_ff @(posedge wclk or negedge rst_n) begin
      if (!rst_n)
        prbs_errors[8*i +: 8] <= '0;
      else if (clear_prbs || !prbs_monitor)
        prbs_errors[8*i +: 8] <= '0;
      else if (errors_sampled)
        prbs_errors[8*i +: 8] <= error_sum[8] ? 8'hFF : error_sum[7:0];
    end
  end

  zss_calib #(.LANES(LANES)) calib (
    .clk          (wclk),
    .rst_n        (rst_n),
    .start        (cal_start),
    .abort        (cal_abort),
    .lanes        (cal_lanes),
    .request      (count_request),
    .fine         (count_fine),
    .answer_event (count_answer),
    .ones_rise    (count_ones_rise),
    .ones_fall    (count_ones_fall),
    .busy         (cal_busy),
    .answer_seen  (cal_answer),
    .done         (cal_done),
    .trim_rise    (cal_trim_rise),
    .trim_fall    (cal_trim_fall),
    .fail         (cal_fail)
  );

  zss_capture capture (
    .clk         (wclk),
    .rst_n       (rst_n),
    .lane_words  (lane_words),
    .load_toggles(load_toggles),
    .slip        (slips),
    .word        (word),
    .valid       (word_valid),
    .lane_fresh  ()
  );

  zss_dbi dbi (
    .clk     (wclk),
    .rst_n   (rst_n),
    .enable  (dbi_enable),
    .wr_valid(write_valid),
    .wr_data (write_data),
    .wr_word (write_word),
    .rd_word (word),
    .rd_data (read_data)
  );

  // Start the checkers only once the PRBS burst has reached the word register
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_settle    <= 5'd31;
      prbs_monitor   <= 1'b0;
      errors_sampled <= 1'b0;
    end else begin
      if (!prbs_check)
        prbs_settle <= 5'(word_latency) + 5'd4;
      else if (prbs_settle != 5'd0)
        prbs_settle <= prbs_settle - 5'd1;
      prbs_monitor   <= prbs_check && prbs_settle == 5'd0;
      errors_sampled <= word_valid;
    end
  end

  // Write data, or PRBS7 on every DQ lane
  zss_prbs7 #(.WIDTH(16), .COUNT_LATE(0)) generator (
    .clk         (wclk),
    .rst_n       (rst_n),
    .gen_enable  (prbs_write),
    .gen_bits    (prbs_bits),
    .check_enable(1'b0),
    .check_bits  (16'd0),
    .check_clear (1'b0),
    .check_locked(),
    .check_errors(),
    .check_wrong ()
  );

  assign write_data  = prbs_write ? {8{prbs_bits}} : wr_data;
  assign write_valid = prbs_write || wr_valid;

  // Release the serialisers so that each loads one ph180 period after the word clock edge
  always_ff @(posedge ph180 or negedge rst_n) begin
    if (!rst_n) write_rst <= '0;
    else        write_rst <= {write_rst[2:0], 1'b1};
  end

  for (genvar i = 0; i < LANES; i++) begin : serialiser
    zss_wr16to4 split (
      .clk   (ph180),
      .rst_n (write_rst[3]),
      .word  (write_word[16*i +: 16]),
      .nibble(wr_nibble[4*i +: 4])
    );
  end

  // Enable the driver while written words are on their way out
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) write_active <= '0;
    else        write_active <= {write_active[1:0], wr_valid || prbs_write};
  end
  assign drv_oe = oe_force || (|write_active);

  // WDQS toggles while the drivers are enabled and while the duty detector looks at it
  assign wdqs_run = drv_oe || dcdet_en;

  // The memory streams PRBS7 on every lane for training and for the PRBS check. The check waits while
  // a sequence runs, because a training read must restart the stream from its seed.
  assign prbs_check   = prbs_check_set && !train_busy;
  assign mem_train_rd = train_read || prbs_check;

  // Memory read commands; a read while the receiver takes the local clock is lost and flagged
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      mem_rd              <= 1'b0;
      set_read_during_cal <= 1'b0;
    end else begin
      mem_rd              <= rd_req;
      set_read_during_cal <= rd_req && cal;
    end
  end

  // Park the dividers once no burst can still be under way
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      idle_count  <= '0;
      strobe_idle <= 1'b1;
    end else begin
      if (mem_rd || mem_train_rd)
        idle_count <= 5'(IDLE_CYCLES);
      else if (idle_count != 5'd0)
        idle_count <= idle_count - 5'd1;
      strobe_idle <= !(mem_rd || mem_train_rd || cal) && idle_count <= 5'd1;
    end
  end
  assign div_rst = strobe_idle;

  // A recalibration may start with the strobe parked and no read on its way
  assign idle_gap = strobe_idle && !rd_req && !mem_rd && !mem_train_rd && reads_waiting == 4'd0;

  // Deliver each read at its trained latency, or when a late word arrives
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) expected <= '0;
    else        expected <= {expected[14:0], mem_rd && !cal};
  end
  assign read_due = word_latency != 4'd0 && expected[word_latency - 4'd1];
  assign deliver  = word_valid && (read_due || reads_waiting != 4'd0);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      reads_waiting <= '0;
      rd_valid      <= 1'b0;
      rd_data       <= '0;
    end else begin
      rd_valid <= deliver;
      if (deliver)
        rd_data <= read_data;
      if (timeout)
        reads_waiting <= '0;
      else if (read_due && !deliver)
        reads_waiting <= reads_waiting + 4'd1;
      else if (!read_due && deliver)
        reads_waiting <= reads_waiting - 4'd1;
    end
  end

  // Time-out: counts only while a read, a training read or a calibration waits for the strobe
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      stalled     <= '0;
      set_timeout <= 1'b0;
    end else begin
      set_timeout <= timeout;
      if (timeout || train_progress || deliver || !(train_waiting || reads_waiting != 4'd0 || read_due))
        stalled <= '0;
      else
        stalled <= stalled + 8'd1;
    end
  end
  assign timeout = stalled != 8'd0 && stalled >= timeout_limit - 8'd1;

endmodule
