// Calibration, deskew, word alignment and capture phase of the byte

module zss_train #(
  parameter int LANES     = 9,
  parameter int SETTLE    = 4,    // strobe clocks after a new code before the checker restarts
  parameter int WINDOW    = 36,   // strobe clocks of one trial, one PRBS7 period after relock
  parameter int PIPE      = 3,    // word clocks of the read path beyond the memory's latency
  parameter int IDLE_WAIT = 20    // word clocks for a burst and its postamble to end
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // strobe domains
  input  logic [LANES-1:0]      rclk,
  input  logic [LANES-1:0]      rrst_n,
  input  logic [4*LANES-1:0]    nibbles,

  // commands
  input  logic                  start_cal,
  input  logic                  start_train,
  input  logic                  start_recentre,
  input  logic                  timeout,

  // settings
  input  logic [8:0]            ui_codes,
  input  logic [3:0]            read_latency,
  input  logic [8*LANES-1:0]    codes_now,

  // calibration of every lane
  output logic                  cal_mode,
  output logic                  cal_start,
  output logic                  cal_abort,
  input  logic [LANES-1:0]      cal_done_lanes,
  input  logic [LANES-1:0]      cal_answer_lanes,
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

  // PRBS7 word of 16 bits, bit 0 first, and the state after it
  function automatic logic [22:0] prbs_word(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] bits;
    s = state;
    for (int b = 0; b < 16; b++) begin
      bits[b] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    return {s, bits};
  endfunction

  // Capture phase from the phases that passed and the latency steps between them
  function automatic logic [1:0] pick_phase(input logic [3:0] pass, input logic [2:0] step);
    logic [1:0] first;
    logic [2:0] run;
    logic [1:0] edge_after;
    if (pass == 4'b1111) begin
      edge_after = 2'd3;
      for (int p = 2; p >= 0; p--)
        if (step[p]) edge_after = 2'(p);
      return edge_after + 2'd2;
    end
    first = 2'd0;
    for (int p = 0; p < 4; p++)
      if (!pass[p] && pass[(p + 1) % 4]) first = 2'(p + 1);
    run = 3'd0;
    for (int p = 0; p < 4; p++)
      if (pass[(first + 2'(p)) % 4] && run == 3'(p)) run = run + 3'd1;
    return first + 2'(run >> 1);
  endfunction

  typedef enum logic [4:0] {
    S_IDLE, S_CAL, S_DESKEW, S_ISSUE, S_WAIT, S_UPDATE, S_STOP, S_ALIGN_START, S_SLIP_SET,
    S_SLIP_CHECK, S_PHASE_SET, S_PHASE_CHECK, S_FINISH, S_ABORT
  } state_t;

  typedef enum logic [3:0] {
    L_COARSE, L_FINE_FIRST, L_FINE_SECOND, L_LEFT, L_LEFT_FINE, L_RIGHT, L_RIGHT_FINE,
    L_PLACE, L_RC_PLACE, L_DONE, L_FAIL
  } lane_state_t;

  state_t             state;
  logic               recentring;
  logic               cal_only;
  logic [LANES-1:0]   cal_finished;
  logic [LANES-1:0]   pending;
  logic [LANES-1:0]   answer_event;
  logic [LANES-1:0]   pass_now;
  logic [LANES-1:0]   lane_done;
  logic [LANES-1:0]   lane_failed;
  logic [LANES-1:0]   lane_coarse;
  logic [LANES-1:0]   lane_placing;
  logic [LANES-1:0]   trial_request;
  logic [LANES-1:0]   trial_answer;
  logic [LANES-1:0]   trial_pass;
  logic               results;        // one trial round finished, lanes update
  logic               begin_deskew;
  logic               begin_recentre;
  logic [8:0]         ui_found;
  logic [8:0]         ui_used;
  logic               ui_ready;
  logic [LANES-1:0]   two_gaps;
  logic [9*LANES-1:0] gap_distance;
  logic [8*LANES-1:0] trial_codes;
  logic [8*LANES-1:0] width_found;
  logic [15:0]        clock_count;
  logic [7:0]         wait_count;
  logic [7:0]         cycle;
  logic [3:0]         slip_value;
  logic [1:0]         phase_value;
  logic [1:0]         check_step;
  logic [LANES-1:0]   aligned;
  logic [4*LANES-1:0] found_slip;
  logic [3*LANES-1:0] match_delay;
  logic [LANES-1:0]   match_any;
  logic [LANES-1:0]   early_match;
  logic [3*LANES-1:0] early_delay;
  logic [3:0]         phase_pass;
  logic [11:0]        phase_delay;
  logic [3:0]         base_latency;

  // Expected words of the training burst: history[k] is word (cycle - base_latency - k)
  logic [6:0]         generator;
  logic [15:0]        history [7];
  logic [6:0]         history_valid;
  logic [22:0]        next_word;

  assign base_latency = read_latency + 4'(PIPE);
  assign next_word    = prbs_word(generator);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator     <= 7'h7F;
      history_valid <= '0;
      for (int k = 0; k < 7; k++) history[k] <= '0;
    end else if (state == S_ALIGN_START) begin
      generator     <= 7'h7F;
      history_valid <= '0;
    end else if (train_read && 8'(base_latency) <= cycle + 8'd1) begin
      generator     <= next_word[22:16];
      history[0]    <= next_word[15:0];
      history_valid <= {history_valid[5:0], 1'b1};
      for (int k = 1; k < 7; k++) history[k] <= history[k - 1];
    end
  end

  // Match each lane's word against the expected words
  always_comb begin
    match_any   = '0;
    match_delay = '0;
    for (int i = 0; i < LANES; i++)
      for (int k = 6; k >= 0; k--)
        if (history_valid[k] && word[16*i +: 16] == history[k]) begin
          match_any[i]         = 1'b1;
          match_delay[3*i +: 3] = 3'(k);
        end
  end

  // A phase passes when every lane finds its word twice at one latency
  logic       phase_agree;
  logic [LANES-1:0] matched_twice;
  logic [2:0] phase_step;
  logic [1:0] best_phase;
  logic [2:0] lane0_delay;

  assign lane0_delay = match_delay[2:0];

  // Keep the first of the two checks; a lane matches when both find its word at one latency
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_match <= '0;
      early_delay <= '0;
    end else if ((state == S_SLIP_CHECK || state == S_PHASE_CHECK) && word_valid && check_step == 2'd0) begin
      early_match <= match_any;
      early_delay <= match_delay;
    end
  end

  always_comb begin
    phase_agree = 1'b1;
    for (int i = 0; i < LANES; i++) begin
      matched_twice[i] = early_match[i] && match_any[i] && early_delay[3*i +: 3] == match_delay[3*i +: 3];
      if (!matched_twice[i] || match_delay[3*i +: 3] != lane0_delay)
        phase_agree = 1'b0;
    end
    for (int p = 0; p < 3; p++)
      phase_step[p] = phase_delay[3*(p+1) +: 3] != phase_delay[3*p +: 3];
  end
  assign best_phase = pick_phase(phase_pass, phase_step);

  // Per-lane trials in the strobe domain and their answers in the word domain
  for (genvar i = 0; i < LANES; i++) begin : lane
    logic [2:0] request_sync;
    logic [5:0] count;
    logic       running;
    logic       clear;
    logic       locked;
    logic [7:0] errors;
    logic [2:0] answer_sync;

    // A trial only asks whether any bit was wrong, so the count stops at one and keeps up with 2 GHz
    zss_prbs7 #(.WIDTH(4), .MAX_ERRORS(1)) trial_check (
      .clk         (rclk[i]),
      .rst_n       (rrst_n[i]),
      .gen_enable  (1'b0),
      .gen_bits    (),
      .check_enable(1'b1),
      .check_bits  (nibbles[4*i +: 4]),
      .check_clear (clear),
      .check_locked(locked),
      .check_errors(errors)
    );

    always_ff @(posedge rclk[i] or negedge rrst_n[i]) begin
      if (!rrst_n[i]) begin
        request_sync    <= '0;
        count           <= '0;
        running         <= 1'b0;
        clear           <= 1'b0;
        trial_answer[i] <= 1'b0;
        trial_pass[i]   <= 1'b0;
      end else begin
        request_sync <= {request_sync[1:0], trial_request[i]};
        clear        <= running && count == 6'(SETTLE - 1);
        if (request_sync[2] != request_sync[1]) begin
          running <= 1'b1;
          count   <= '0;
        end else if (running) begin
          count <= count + 6'd1;
          // One clock past the window, because the checker counts each clock's wrong bits a clock late
          if (count == 6'(SETTLE + WINDOW)) begin
            running         <= 1'b0;
            trial_pass[i]   <= locked && errors == 8'd0;
            trial_answer[i] <= !trial_answer[i];
          end
        end
      end
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) answer_sync <= '0;
      else        answer_sync <= {answer_sync[1:0], trial_answer[i]};
    end
    assign answer_event[i] = answer_sync[2] != answer_sync[1];
    assign pass_now[i]     = trial_pass[i];
  end

  // Per-lane search of the passing window in the word domain
  for (genvar i = 0; i < LANES; i++) begin : search
    lane_state_t lstate;
    logic        result;
    logic [9:0]  code;          // code under test, wide enough for sums beyond the range
    logic [9:0]  centre_code;
    logic        primed;
    logic        seen_pass, lead_gap, in_gap, have_gap;
    logic [9:0]  window_first, last_pass, window_end;
    logic [9:0]  gap_first, gap_last;
    logic        second_open, second_gap;
    logic [9:0]  second_first, second_last;
    logic        whole_window;
    logic [9:0]  lo, hi, previous;
    logic        lo_result;
    logic        first_step, outward;
    logic        left_found, right_found;
    logic [9:0]  left_edge, right_edge;
    logic [9:0]  width;
    logic [9:0]  half_width;
    logic [9:0]  new_lo, new_hi;
    logic [10:0] gap_twice;
    logic        left_side;
    logic [9:0]  right_start;

    assign result      = pass_now[i];
    assign half_width  = width >> 1;
    assign new_lo      = (result == lo_result) ? code : lo;
    assign new_hi      = (result == lo_result) ? hi : code;
    assign gap_twice   = 11'(left_edge) + 11'(right_edge);
    assign left_side   = lstate == L_LEFT;
    assign right_start = (centre_code + (width >> 2) > 10'd255) ? 10'd255 : centre_code + (width >> 2);

    assign lane_done[i]    = lstate == L_DONE;
    assign lane_failed[i]  = lstate == L_FAIL;
    assign lane_coarse[i]  = lstate == L_COARSE;
    assign lane_placing[i] = lstate == L_PLACE || lstate == L_RC_PLACE;
    assign trial_codes[8*i +: 8]  = code[7:0];
    assign width_found[8*i +: 8]  = width[7:0];
    assign two_gaps[i]            = second_gap;
    assign gap_distance[9*i +: 9] = 9'(((second_first + second_last) - (gap_first + gap_last)) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        lstate       <= L_DONE;
        code         <= '0;
        centre_code  <= '0;
        primed       <= 1'b0;
        seen_pass    <= 1'b0;
        lead_gap     <= 1'b0;
        in_gap       <= 1'b0;
        have_gap     <= 1'b0;
        window_first <= '0;
        last_pass    <= '0;
        window_end   <= '0;
        gap_first    <= '0;
        gap_last     <= '0;
        second_open  <= 1'b0;
        second_gap   <= 1'b0;
        second_first <= '0;
        second_last  <= '0;
        whole_window <= 1'b0;
        lo           <= '0;
        hi           <= '0;
        previous     <= '0;
        lo_result    <= 1'b0;
        first_step   <= 1'b0;
        outward      <= 1'b0;
        left_found   <= 1'b0;
        right_found  <= 1'b0;
        left_edge    <= '0;
        right_edge   <= '0;
        width        <= '0;
      end else if (begin_deskew) begin
        lstate       <= L_COARSE;
        code         <= '0;
        primed       <= 1'b0;
        seen_pass    <= 1'b0;
        lead_gap     <= 1'b0;
        in_gap       <= 1'b0;
        have_gap     <= 1'b0;
        second_open  <= 1'b0;
        second_gap   <= 1'b0;
        whole_window <= 1'b0;
        width        <= '0;
      end else if (begin_recentre) begin
        // Start a quarter of the trained window inside each side, so that a drift of up to a
        // quarter window still starts in this window and never finds an edge of the next one
        lstate      <= L_LEFT;
        centre_code <= {2'b0, codes_now[8*i +: 8]};
        width       <= {2'b0, widths[8*i +: 8]};
        code        <= ({2'b0, codes_now[8*i +: 8]} > {4'b0, widths[8*i+2 +: 6]})
                       ? {2'b0, codes_now[8*i +: 8]} - {4'b0, widths[8*i+2 +: 6]} : 10'd0;
        first_step  <= 1'b1;
        left_found  <= 1'b0;
        right_found <= 1'b0;
      end else if (lstate == L_PLACE && ui_ready) begin
        // Centre of a whole window, else half a UI from the centre of the gap inside the range
        if (whole_window) begin
          code   <= (left_edge + right_edge) >> 1;
          width  <= right_edge - left_edge;
          lstate <= L_DONE;
        end else if (ui_used == 9'd0) begin
          code   <= {2'b0, codes_now[8*i +: 8]};
          lstate <= L_FAIL;
        end else if (gap_twice + 11'(ui_used) <= 11'd510) begin
          code   <= 10'((gap_twice + 11'(ui_used)) >> 1);
          width  <= 10'(ui_used) - (right_edge - left_edge + 10'd1);
          lstate <= L_DONE;
        end else if (gap_twice >= 11'(ui_used)) begin
          code   <= 10'((gap_twice - 11'(ui_used)) >> 1);
          width  <= 10'(ui_used) - (right_edge - left_edge + 10'd1);
          lstate <= L_DONE;
        end else begin
          code   <= {2'b0, codes_now[8*i +: 8]};
          lstate <= L_FAIL;
        end
      end else if (lstate == L_RC_PLACE) begin
        // Keep the trained width where only one edge was found
        if (left_found && right_found)
          code <= (left_edge + right_edge) >> 1;
        else if (left_found)
          code <= (left_edge + half_width > 10'd255) ? 10'd255 : left_edge + half_width;
        else if (right_found)
          code <= (right_edge > half_width) ? right_edge - half_width : 10'd0;
        else
          code <= centre_code;
        if (left_found || right_found) lstate <= L_DONE;
        else                           lstate <= L_FAIL;
      end else if (results) begin
        case (lstate)
          L_COARSE: begin
            // Run code 0 twice and drop the first result: the first window of a training read can
            // still hold bits from before the burst reached the lane, and a false fail at code 0
            // would be taken for a gap below a whole window
            if (!primed) begin
              primed <= 1'b1;
            end else begin
              if (code == 10'd0) begin
                seen_pass <= result;
                lead_gap  <= !result;
              end else if (result) begin
                if (!seen_pass) window_first <= code;
                seen_pass <= 1'b1;
                last_pass <= code;
                if (in_gap) begin
                  in_gap   <= 1'b0;
                  have_gap <= 1'b1;
                  gap_last <= code - 10'd4;
                end
                if (second_open) begin
                  second_open <= 1'b0;
                  second_gap  <= 1'b1;
                  second_last <= code - 10'd4;
                end
              end else if (seen_pass && !lead_gap && !in_gap && !have_gap) begin
                in_gap    <= 1'b1;
                gap_first <= code;
              end else if (have_gap && !second_open && !second_gap && last_pass == code - 10'd4) begin
                second_open  <= 1'b1;
                second_first <= code;
              end

              if (!result && seen_pass && lead_gap) begin
                // A whole window lies between two failing codes
                lstate       <= L_FINE_FIRST;
                whole_window <= 1'b1;
                window_end   <= code;
                lo           <= window_first - 10'd4;
                hi           <= window_first;
                lo_result    <= 1'b0;
                code         <= window_first - 10'd2;
              end else if (have_gap && ui_codes != 9'd0 &&
                           code >= gap_last + 10'd4 + {2'b0, ui_codes[8:1]}) begin
                // A gap and half a UI beyond it have been seen
                lstate    <= L_FINE_FIRST;
                lo        <= gap_first - 10'd4;
                hi        <= gap_first;
                lo_result <= 1'b1;
                code      <= gap_first - 10'd2;
              end else if (code >= 10'd252) begin
                if (have_gap || (in_gap && result)) begin
                  lstate    <= L_FINE_FIRST;
                  lo        <= gap_first - 10'd4;
                  hi        <= gap_first;
                  lo_result <= 1'b1;
                  code      <= gap_first - 10'd2;
                end else begin
                  lstate <= L_FAIL;
                  code   <= {2'b0, codes_now[8*i +: 8]};
                end
              end else begin
                code <= code + 10'd4;
              end
            end
          end

          L_FINE_FIRST, L_FINE_SECOND, L_LEFT_FINE, L_RIGHT_FINE: begin
            // Halve the interval around one edge until it is one code wide
            if (new_hi - new_lo > 10'd1) begin
              lo   <= new_lo;
              hi   <= new_hi;
              code <= (new_lo + new_hi) >> 1;
            end else if (lstate == L_FINE_FIRST) begin
              left_edge <= new_hi;
              lstate    <= L_FINE_SECOND;
              if (whole_window) begin
                lo        <= last_pass;
                hi        <= window_end;
                lo_result <= 1'b1;
                code      <= last_pass + 10'd2;
              end else begin
                lo        <= gap_last;
                hi        <= gap_last + 10'd4;
                lo_result <= 1'b0;
                code      <= gap_last + 10'd2;
              end
            end else if (lstate == L_FINE_SECOND) begin
              right_edge <= new_lo;
              lstate     <= L_PLACE;
            end else if (lstate == L_LEFT_FINE) begin
              left_found <= 1'b1;
              left_edge  <= new_hi;
              lstate     <= L_RIGHT;
              code       <= right_start;
              first_step <= 1'b1;
            end else begin
              right_found <= 1'b1;
              right_edge  <= new_lo;
              lstate      <= L_RC_PLACE;
            end
          end

          L_LEFT, L_RIGHT: begin
            // Step four codes at a time towards the edge, outward while passing, inward while failing
            if (!first_step && result != outward) begin
              if (left_side) lstate <= L_LEFT_FINE;
              else           lstate <= L_RIGHT_FINE;
              lo        <= (code < previous) ? code : previous;
              hi        <= (code < previous) ? previous : code;
              lo_result <= (code < previous) ? result : !result;
              code      <= (code + previous) >> 1;
            end else begin
              first_step <= 1'b0;
              outward    <= result;
              previous   <= code;
              if (result) begin
                if (left_side ? code == 10'd0 : code == 10'd255) begin
                  // This edge lies beyond the range
                  if (left_side) lstate <= L_RIGHT;
                  else           lstate <= L_RC_PLACE;
                  code       <= right_start;
                  first_step <= 1'b1;
                end else if (left_side)
                  code <= (code >= 10'd4) ? code - 10'd4 : 10'd0;
                else
                  code <= (code + 10'd4 > 10'd255) ? 10'd255 : code + 10'd4;
              end else begin
                if (left_side ? code >= centre_code : code <= centre_code) begin
                  // No passing code between the expected edge and the present code
                  if (left_side) lstate <= L_RIGHT;
                  else           lstate <= L_RC_PLACE;
                  code       <= right_start;
                  first_step <= 1'b1;
                end else if (left_side)
                  code <= (code + 10'd4 > centre_code) ? centre_code : code + 10'd4;
                else
                  code <= (code < centre_code + 10'd4) ? centre_code : code - 10'd4;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // UI in codes from the register, else from the first lane that saw two gaps
  always_comb begin
    ui_found = ui_codes;
    if (ui_codes == 9'd0)
      for (int i = LANES - 1; i >= 0; i--)
        if (two_gaps[i]) ui_found = gap_distance[9*i +: 9];
  end

  // Register it before every lane's placement, because the path runs through all nine searches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ui_used  <= '0;
      ui_ready <= 1'b0;
    end else begin
      ui_used  <= ui_found;
      ui_ready <= ui_codes != 9'd0 || !(|lane_coarse);
    end
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state                <= S_IDLE;
      recentring           <= 1'b0;
      cal_only             <= 1'b0;
      cal_mode             <= 1'b0;
      cal_start            <= 1'b0;
      cal_abort            <= 1'b0;
      cal_commit           <= 1'b0;
      cal_finished         <= '0;
      pending              <= '0;
      trial_request        <= '0;
      results              <= 1'b0;
      begin_deskew         <= 1'b0;
      begin_recentre       <= 1'b0;
      drive_codes          <= 1'b0;
      drive_alignment      <= 1'b0;
      codes                <= '0;
      slips                <= '0;
      phase                <= '0;
      train_read           <= 1'b0;
      train_commit         <= 1'b0;
      align_commit         <= 1'b0;
      widths               <= '0;
      latency              <= '0;
      done                 <= 1'b0;
      fail                 <= 1'b0;
      lane_fail            <= '0;
      clock_count          <= '0;
      train_clocks         <= '0;
      train_clocks_load    <= 1'b0;
      recentre_clocks      <= '0;
      recentre_clocks_load <= 1'b0;
      wait_count           <= '0;
      cycle                <= '0;
      slip_value           <= '0;
      phase_value          <= '0;
      check_step           <= '0;
      aligned              <= '0;
      found_slip           <= '0;
      phase_pass           <= '0;
      phase_delay          <= '0;
    end else begin
      cal_start            <= 1'b0;
      cal_abort            <= 1'b0;
      cal_commit           <= 1'b0;
      results              <= 1'b0;
      begin_deskew         <= 1'b0;
      begin_recentre       <= 1'b0;
      train_commit         <= 1'b0;
      align_commit         <= 1'b0;
      done                 <= 1'b0;
      fail                 <= 1'b0;
      train_clocks_load    <= 1'b0;
      recentre_clocks_load <= 1'b0;
      clock_count          <= (clock_count == 16'hFFFF) ? clock_count : clock_count + 16'd1;
      cycle                <= (cycle == 8'hFF) ? cycle : cycle + 8'd1;
      codes                <= trial_codes;

      if (timeout && state != S_IDLE) begin
        // Abort and leave every code as it was
        state           <= S_ABORT;
        cal_abort       <= 1'b1;
        cal_mode        <= 1'b0;
        train_read      <= 1'b0;
        drive_codes     <= 1'b0;
        drive_alignment <= 1'b0;
      end else begin
        case (state)
          S_IDLE: begin
            if (start_cal || start_train) begin
              state        <= S_CAL;
              cal_only     <= start_cal && !start_train;
              recentring   <= 1'b0;
              cal_mode     <= 1'b1;
              cal_start    <= 1'b1;
              cal_finished <= '0;
              clock_count  <= 16'd1;
            end else if (start_recentre) begin
              state          <= S_DESKEW;
              recentring     <= 1'b1;
              begin_recentre <= 1'b1;
              train_read     <= 1'b1;
              drive_codes    <= 1'b1;
              clock_count    <= 16'd1;
            end
          end

          S_CAL: begin
            cal_finished <= cal_finished | cal_done_lanes;
            if (&(cal_finished | cal_done_lanes) && !cal_start) begin
              cal_commit <= 1'b1;
              cal_mode   <= 1'b0;
              if (cal_only) begin
                state <= S_IDLE;
              end else begin
                state        <= S_DESKEW;
                begin_deskew <= 1'b1;
                train_read   <= 1'b1;
                drive_codes  <= 1'b1;
              end
            end
          end

          S_DESKEW: begin
            state <= S_ISSUE;
          end

          S_ISSUE: begin
            if (&(lane_done | lane_failed)) begin
              if (recentring) begin
                // Keep the old code where an edge search failed
                state          <= S_IDLE;
                train_read     <= 1'b0;
                drive_codes    <= 1'b0;
                train_commit   <= 1'b1;
                done           <= !(|lane_failed);
                fail           <= |lane_failed;
                lane_fail      <= lane_failed;
                recentre_clocks      <= clock_count;
                recentre_clocks_load <= 1'b1;
              end else if (|lane_failed) begin
                state       <= S_IDLE;
                train_read  <= 1'b0;
                drive_codes <= 1'b0;
                fail        <= 1'b1;
                lane_fail   <= lane_failed;
              end else begin
                state      <= S_STOP;
                train_read <= 1'b0;
                wait_count <= '0;
                widths     <= width_found;
              end
            end else if (!(|lane_placing)) begin
              state         <= S_WAIT;
              pending       <= '1;
              trial_request <= ~trial_request;
            end
          end

          S_WAIT: begin
            pending <= pending & ~answer_event;
            if (!(|(pending & ~answer_event))) begin
              state   <= S_UPDATE;
              results <= 1'b1;
            end
          end

          S_UPDATE: begin
            // Lanes that placed their code settle for one cycle
            state <= S_ISSUE;
          end

          S_STOP: begin
            wait_count <= wait_count + 8'd1;
            if (wait_count == 8'(IDLE_WAIT)) begin
              state           <= S_ALIGN_START;
              drive_alignment <= 1'b1;
              slips           <= '0;
              phase           <= 2'd0;
            end
          end

          S_ALIGN_START: begin
            state      <= S_SLIP_SET;
            train_read <= 1'b1;
            cycle      <= '0;
            slip_value <= '0;
            aligned    <= '0;
            wait_count <= '0;
          end

          S_SLIP_SET: begin
            // Wait for the burst to fill the history, then for the new slip to reach the word
            for (int i = 0; i < LANES; i++)
              if (!aligned[i]) slips[4*i +: 4] <= slip_value;
            wait_count <= wait_count + 8'd1;
            if (cycle >= 8'(base_latency) + 8'd8 && wait_count >= 8'd3) begin
              state      <= S_SLIP_CHECK;
              check_step <= '0;
            end
          end

          S_SLIP_CHECK: begin
            if (word_valid) begin
              check_step <= check_step + 2'd1;
              if (check_step != 2'd0) begin
                for (int i = 0; i < LANES; i++)
                  if (!aligned[i] && matched_twice[i]) begin
                    aligned[i]            <= 1'b1;
                    found_slip[4*i +: 4]  <= slip_value;
                  end
                wait_count <= '0;
                if (slip_value == 4'd15) begin
                  state <= S_PHASE_SET;
                  phase_value <= 2'd0;
                end else begin
                  state      <= S_SLIP_SET;
                  slip_value <= slip_value + 4'd1;
                end
              end
            end
          end

          S_PHASE_SET: begin
            slips      <= found_slip;
            phase      <= phase_value;
            wait_count <= wait_count + 8'd1;
            if (wait_count >= 8'd5) begin
              state      <= S_PHASE_CHECK;
              check_step <= '0;
            end
          end

          S_PHASE_CHECK: begin
            if (word_valid) begin
              check_step <= check_step + 2'd1;
              if (check_step != 2'd0) begin
                phase_pass[phase_value]          <= phase_agree;
                phase_delay[3*phase_value +: 3]  <= match_delay[2:0];
                wait_count <= '0;
                if (phase_value == 2'd3) begin
                  state <= S_FINISH;
                end else begin
                  state       <= S_PHASE_SET;
                  phase_value <= phase_value + 2'd1;
                end
              end
            end
          end

          S_FINISH: begin
            state           <= S_IDLE;
            train_read      <= 1'b0;
            drive_codes     <= 1'b0;
            drive_alignment <= 1'b0;
            if (!(&aligned) || phase_pass == 4'd0) begin
              fail      <= 1'b1;
              lane_fail <= ~aligned;
            end else begin
              phase             <= best_phase;
              slips             <= found_slip;
              latency           <= base_latency + 4'(phase_delay[3*best_phase +: 3]);
              train_commit      <= 1'b1;
              align_commit      <= 1'b1;
              done              <= 1'b1;
              lane_fail         <= '0;
              train_clocks      <= clock_count;
              train_clocks_load <= 1'b1;
            end
          end

          S_ABORT: begin
            state <= S_IDLE;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  assign busy     = state != S_IDLE;
  assign waiting  = state == S_CAL || state == S_WAIT ||
                    ((state == S_SLIP_CHECK || state == S_PHASE_CHECK) && !word_valid);
  assign progress = (state == S_CAL && |cal_answer_lanes) || (state == S_WAIT && |answer_event) ||
                    ((state == S_SLIP_CHECK || state == S_PHASE_CHECK) && word_valid);

endmodule
