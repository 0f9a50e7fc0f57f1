// Training sequence of the byte: calibration, deskew, word alignment, capture phase and re-centring

module zss_train #(
  parameter int LANES     = 9,
  parameter int PIPE      = 3,    // word clocks of the read path beyond the memory's latency
  parameter int IDLE_WAIT = 20,   // word clocks for a burst and its postamble to end
  parameter int DRAIN     = 24    // word clocks for a count under way to answer
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // strobe domains
  input  logic [LANES-1:0]      rclk,
  input  logic [LANES-1:0]      rrst_n,
  input  logic [4*LANES-1:0]    nibbles,
  input  logic                  prbs_monitor,
  output logic [3*LANES-1:0]    wrong_counts,

  // commands
  input  logic                  start_cal,
  input  logic                  start_train,
  input  logic                  start_recentre,
  input  logic                  timeout,

  // recalibration requests of the lanes
  input  logic [LANES-1:0]      cal_request,
  input  logic [LANES-1:0]      vref_written,
  input  logic                  idle_gap,
  output logic [LANES-1:0]      cal_taken,
  output logic [LANES-1:0]      cal_lanes,

  // settings
  input  logic [8:0]            ui_codes,
  input  logic [3:0]            read_latency,
  input  logic [8*LANES-1:0]    codes_now,

  // calibration engine
  output logic                  cal_mode,
  output logic                  cal_start,
  output logic                  cal_abort,
  input  logic                  cal_done,
  input  logic                  cal_answer,
  output logic                  cal_commit,

  // word register
  input  logic [16*LANES-1:0]   word,
  input  logic                  word_valid,

  // codes and alignment while training runs
  output logic                  drive_codes,
  output logic                  drive_alignment,
  output logic [8*LANES-1:0]    codes,
  output logic [4*LANES-1:0]    slips,
  output logic [1:0]            phase,
  output logic                  train_read,

  // waiting for the strobe
  output logic                  waiting,
  output logic                  progress,

  // results
  output logic                  busy,
  output logic                  train_commit,
  output logic                  align_commit,
  output logic [8*LANES-1:0]    widths,
  output logic [3:0]            latency,
  output logic                  done,
  output logic                  fail,
  output logic [LANES-1:0]      lane_fail,
  output logic [15:0]           train_clocks,
  output logic                  train_clocks_load,
  output logic [15:0]           recentre_clocks,
  output logic                  recentre_clocks_load
);

  typedef enum logic [2:0] {S_IDLE, S_CAL, S_DESKEW, S_SEARCH, S_STOP, S_ALIGN, S_ABORT, S_DRAIN} state_t;

  state_t             state;
  logic               recentring;
  logic               cal_only;
  logic               recalibrating;
  logic [2:0]         queued;
  logic               want_cal, want_train, want_recentre;
  logic               recal_begin;
  logic               recal_hit;
  logic               aligned_all;
  logic               begin_deskew;
  logic               begin_recentre;
  logic               align_start;
  logic [15:0]        clock_count;
  logic [4:0]         wait_count;
  logic               deskew_read;

  logic [LANES-1:0]   trial_request;
  logic [LANES-1:0]   answer_event;
  logic [LANES-1:0]   trial_pass;
  logic               search_finished;
  logic [LANES-1:0]   search_failed;
  logic [8*LANES-1:0] search_widths;
  logic               trials_out;

  logic               align_read;
  logic               align_checking;
  logic               align_done;
  logic [LANES-1:0]   align_aligned;
  logic               align_phase_found;
  logic [3:0]         align_latency;

  // Trial checkers, one a lane in its strobe domain, which also check the PRBS7 of read words
  for (genvar i = 0; i < LANES; i++) begin : lane
    zss_trial trial (
      .clk         (clk),
      .rst_n       (rst_n),
      .request     (trial_request[i]),
      .rclk        (rclk[i]),
      .rrst_n      (rrst_n[i]),
      .nibble      (nibbles[4*i +: 4]),
      .monitor     (prbs_monitor),
      .wrong_count (wrong_counts[3*i +: 3]),
      .answer_event(answer_event[i]),
      .pass        (trial_pass[i])
    );
  end

  zss_search #(.LANES(LANES)) search (
    .clk           (clk),
    .rst_n         (rst_n),
    .active        (state == S_SEARCH),
    .begin_deskew  (begin_deskew),
    .begin_recentre(begin_recentre),
    .ui_codes      (ui_codes),
    .codes_now     (codes_now),
    .widths_now    (widths),
    .trial_request (trial_request),
    .answer_event  (answer_event),
    .trial_pass    (trial_pass),
    .codes         (codes),
    .widths        (search_widths),
    .finished      (search_finished),
    .lane_failed   (search_failed),
    .trials_out    (trials_out)
  );

  zss_align #(.LANES(LANES)) align (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (align_start),
    .abort       (timeout),
    .base_latency(read_latency + 4'(PIPE)),
    .word        (word),
    .word_valid  (word_valid),
    .train_read  (align_read),
    .slips       (slips),
    .phase       (phase),
    .checking    (align_checking),
    .done        (align_done),
    .aligned     (align_aligned),
    .phase_found (align_phase_found),
    .latency     (align_latency)
  );

  assign train_read = deskew_read || align_read;
  assign latency    = align_latency;

  // Commands, also those that came while a recalibration ran
  assign want_cal      = start_cal || queued[0];
  assign want_train    = start_train || queued[1];
  assign want_recentre = start_recentre || queued[2];

  // Recalibrate the requested lanes in an idle gap, after any command
  assign recal_begin = state == S_IDLE && !(want_cal || want_train || want_recentre) && idle_gap &&
                       |cal_request;
  assign recal_hit   = state == S_CAL && recalibrating && |(vref_written & cal_lanes);
  assign cal_taken   = (state == S_IDLE && (want_cal || want_train)) ? '1 : (recal_begin ? cal_request : '0);

  // Hand the codes over in the clock in which the sequence stops driving them
  assign aligned_all  = &align_aligned && align_phase_found;
  assign cal_commit   = !timeout && state == S_CAL && cal_done && !recal_hit;
  assign train_commit = !timeout && ((state == S_SEARCH && search_finished && recentring) ||
                                     (state == S_ALIGN && align_done && aligned_all));
  assign align_commit = !timeout && state == S_ALIGN && align_done && aligned_all;

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state                <= S_IDLE;
      recentring           <= 1'b0;
      cal_only             <= 1'b0;
      recalibrating        <= 1'b0;
      queued               <= '0;
      cal_lanes            <= '1;
      cal_mode             <= 1'b0;
      cal_start            <= 1'b0;
      cal_abort            <= 1'b0;
      begin_deskew         <= 1'b0;
      begin_recentre       <= 1'b0;
      align_start          <= 1'b0;
      drive_codes          <= 1'b0;
      drive_alignment      <= 1'b0;
      deskew_read          <= 1'b0;
      widths               <= '0;
      done                 <= 1'b0;
      fail                 <= 1'b0;
      lane_fail            <= '0;
      clock_count          <= '0;
      train_clocks_load    <= 1'b0;
      recentre_clocks_load <= 1'b0;
      wait_count           <= '0;
    end else begin
      cal_start            <= 1'b0;
      cal_abort            <= 1'b0;
      begin_deskew         <= 1'b0;
      begin_recentre       <= 1'b0;
      align_start          <= 1'b0;
      done                 <= 1'b0;
      fail                 <= 1'b0;
      train_clocks_load    <= 1'b0;
      recentre_clocks_load <= 1'b0;
      if (state != S_IDLE && clock_count != 16'hFFFF)
        clock_count <= clock_count + 16'd1;

      // Keep the commands that come while a recalibration runs
      if (state == S_IDLE)
        queued <= '0;
      else if (recalibrating)
        queued <= queued | {start_recentre, start_train, start_cal};

      if (timeout && state != S_IDLE) begin
        // Abort and leave every code as it was
        state           <= S_ABORT;
        cal_abort       <= 1'b1;
        cal_mode        <= 1'b0;
        deskew_read     <= 1'b0;
        drive_codes     <= 1'b0;
        drive_alignment <= 1'b0;
      end else begin
        case (state)
          S_IDLE: begin
            if (want_cal || want_train) begin
              state         <= S_CAL;
              cal_only      <= want_cal && !want_train;
              recentring    <= 1'b0;
              recalibrating <= 1'b0;
              cal_lanes     <= '1;
              cal_mode      <= 1'b1;
              cal_start     <= 1'b1;
              clock_count   <= '0;
            end else if (want_recentre) begin
              state          <= S_DESKEW;
              recentring     <= 1'b1;
              recalibrating  <= 1'b0;
              begin_recentre <= 1'b1;
              deskew_read    <= 1'b1;
              drive_codes    <= 1'b1;
              clock_count    <= '0;
            end else if (recal_begin) begin
              state         <= S_CAL;
              cal_only      <= 1'b1;
              recentring    <= 1'b0;
              recalibrating <= 1'b1;
              cal_lanes     <= cal_request;
              cal_mode      <= 1'b1;
              cal_start     <= 1'b1;
              clock_count   <= '0;
            end
          end

          S_CAL: begin
            if (recal_hit) begin
              // A new Vref on a lane under recalibration: drop the trims found at the old tap
              state      <= S_DRAIN;
              cal_abort  <= 1'b1;
              wait_count <= '0;
            end else if (cal_done) begin
              cal_mode <= 1'b0;
              if (cal_only) begin
                state <= S_IDLE;
              end else begin
                state        <= S_DESKEW;
                begin_deskew <= 1'b1;
                deskew_read  <= 1'b1;
                drive_codes  <= 1'b1;
              end
            end
          end

          S_DESKEW: begin
            state <= S_SEARCH;
          end

          S_SEARCH: begin
            if (search_finished) begin
              if (recentring) begin
                // Lanes whose edge search failed keep their old code
                state                <= S_IDLE;
                deskew_read          <= 1'b0;
                drive_codes          <= 1'b0;
                done                 <= !(|search_failed);
                fail                 <= |search_failed;
                lane_fail            <= search_failed;
                recentre_clocks_load <= 1'b1;
              end else if (|search_failed) begin
                state       <= S_IDLE;
                deskew_read <= 1'b0;
                drive_codes <= 1'b0;
                fail        <= 1'b1;
                lane_fail   <= search_failed;
              end else begin
                state       <= S_STOP;
                deskew_read <= 1'b0;
                wait_count  <= '0;
              end
            end
          end

          S_STOP: begin
            wait_count <= wait_count + 5'd1;
            if (wait_count == 5'(IDLE_WAIT)) begin
              state           <= S_ALIGN;
              align_start     <= 1'b1;
              drive_alignment <= 1'b1;
            end
          end

          S_ALIGN: begin
            if (align_done) begin
              state           <= S_IDLE;
              drive_codes     <= 1'b0;
              drive_alignment <= 1'b0;
              if (!aligned_all) begin
                fail      <= 1'b1;
                lane_fail <= ~align_aligned;
              end else begin
                widths            <= search_widths;
                done              <= 1'b1;
                lane_fail         <= '0;
                train_clocks_load <= 1'b1;
              end
            end
          end

          S_ABORT: begin
            state <= S_IDLE;
          end

          // Keep the local clock until every count under way has answered. A count stops where the clock
          // stops and would otherwise answer the next calibration.
          S_DRAIN: begin
            wait_count <= wait_count + 5'd1;
            if (wait_count == 5'(DRAIN)) begin
              state    <= S_IDLE;
              cal_mode <= 1'b0;
            end
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  // Clocks from the command; the count stops with the sequence, so the registers take it a clock later
  assign train_clocks    = clock_count;
  assign recentre_clocks = clock_count;

  assign busy     = state != S_IDLE;
  assign waiting  = state == S_CAL || (state == S_SEARCH && trials_out) || (align_checking && !word_valid);
  assign progress = (state == S_CAL && cal_answer) || (state == S_SEARCH && |answer_event) ||
                    (align_checking && word_valid);

endmodule
