// Deskew window search shared by the lanes

module zss_search #(
  parameter int         LANES            = 9,
  // UI in codes where no lane's sweep holds two gaps and UI_CODES is 0: the typical corner's, within
  // 14 codes of every corner whose range is under two UI
  parameter logic [8:0] NOMINAL_UI_CODES = 9'd146
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               active,
  input  logic               begin_deskew,
  input  logic               begin_recentre,
  input  logic [8:0]         ui_codes,
  input  logic [8*LANES-1:0] codes_now,       // codes in the registers
  input  logic [8*LANES-1:0] widths_now,      // window widths of the last training

  // trials
  output logic [LANES-1:0]   trial_request,   // toggles once a trial
  input  logic [LANES-1:0]   answer_event,
  input  logic [LANES-1:0]   trial_pass,

  output logic [8*LANES-1:0] codes,
  output logic [8*LANES-1:0] widths,
  output logic               finished,
  output logic [LANES-1:0]   lane_failed,
  output logic               trials_out
);

  localparam logic [3:0] M_DONE        = 4'd0;
  localparam logic [3:0] M_FAIL        = 4'd1;
  localparam logic [3:0] M_START       = 4'd2;
  localparam logic [3:0] M_RC_START    = 4'd3;
  localparam logic [3:0] M_COARSE      = 4'd4;
  localparam logic [3:0] M_FINE_FIRST  = 4'd5;
  localparam logic [3:0] M_FINE_SECOND = 4'd6;
  localparam logic [3:0] M_PLACE       = 4'd7;
  localparam logic [3:0] M_LEFT        = 4'd8;
  localparam logic [3:0] M_LEFT_FINE   = 4'd9;
  localparam logic [3:0] M_RIGHT       = 4'd10;
  localparam logic [3:0] M_RIGHT_FINE  = 4'd11;
  localparam logic [3:0] M_RC_PLACE    = 4'd12;

  // One entry a lane. left and right hold the coarse marks of the sweep (first and last passing
  // codes of a whole window, or first and last failing codes of a gap) and then the edges found.
  // low and high hold the interval under halving, high also the previous code of a re-centring step,
  // the first passing code after the gap in the sweep and, once the lane is placed, its window width.
  // The interval is at most four codes wide, so only its width (span) is kept and low is high - span.
  // A lead gap ends the sweep only on a whole window.
  //
  // Re-centring keeps its four flags in the bits of primed, seen_pass, in_gap and have_gap, and the
  // halving keeps low_result in the bit of prev_pass, all of which only the coarse sweep reads.
  logic [4*LANES-1:0] mode;
  logic [8*LANES-1:0] code;
  logic [8*LANES-1:0] left;
  logic [8*LANES-1:0] right;
  logic [3*LANES-1:0] span;
  logic [8*LANES-1:0] high;
  logic [LANES-1:0]   primed, seen_pass, lead_gap, in_gap, have_gap, second_open, second_gap, prev_pass;

  logic [LANES-1:0]   pending;      // trial running
  logic [LANES-1:0]   answered;     // trial ended, not yet taken by the engine
  logic [LANES-1:0]   ready;
  logic [LANES-1:0]   coarse;
  logic [LANES-1:0]   settled;
  logic               visiting;
  logic [3:0]         visit_lane;
  logic               stepping;
  logic [3:0]         step_lane;
  logic [3:0]         next_lane;
  logic               next_found;

  // UI in codes from the register, else from the lowest lane that saw two gaps, else the nominal
  logic [8:0]        ui_measured;
  logic [3:0]        ui_lane;
  logic              ui_valid;
  logic [8:0]        ui_used;
  logic              ui_ready;

  for (genvar i = 0; i < LANES; i++) begin : lane
    logic [3:0] lane_mode;
    assign lane_mode      = mode[4*i +: 4];
    assign lane_failed[i] = lane_mode == M_FAIL;
    assign settled[i]     = lane_mode == M_DONE || lane_mode == M_FAIL;
    assign coarse[i]      = lane_mode == M_START || lane_mode == M_COARSE;
    assign ready[i]       = !(visiting && visit_lane == 4'(i)) && !(stepping && step_lane == 4'(i)) &&
                            (answered[i] || lane_mode == M_START || lane_mode == M_RC_START ||
                             lane_mode == M_RC_PLACE || (lane_mode == M_PLACE && ui_ready));
  end

  assign codes      = code;
  assign widths     = high;
  assign finished   = &settled;
  assign trials_out = |pending;

  // Take the lowest lane that is ready
  zss_lowest #(.N(LANES)) u_next (.request(ready), .index(next_lane), .found(next_found));

  // Entry of the visited lane
  logic [3:0] now_mode, next_mode;
  logic [7:0] now_code, next_code, now_left, next_left, now_right, next_right, now_low, now_high, next_high;
  logic [2:0] now_span, next_span;
  logic       now_primed, next_primed;
  logic       now_seen_pass, next_seen_pass;
  logic       now_lead_gap, next_lead_gap;
  logic       now_in_gap, next_in_gap;
  logic       now_have_gap, next_have_gap;
  logic       now_second_open, next_second_open;
  logic       now_second_gap, next_second_gap;
  logic       now_prev_pass, next_prev_pass;
  logic       now_low_result, next_low_result;
  logic       now_first_step, next_first_step;
  logic       now_outward, next_outward;
  logic       now_left_found, next_left_found;
  logic       now_right_found, next_right_found;

  // Read the visited entry as an AND-OR of the lanes, cheaper than a shifter on the packed vectors
  logic [LANES-1:0] visit;
  logic             recentring;
  logic             halving_next;
  logic             result;
  logic [7:0]       centre;
  logic [7:0]       trained;
  logic [3:0]       read_mode;
  logic [7:0]       read_code, read_left, read_right, read_high, read_centre, read_trained;
  logic [2:0]       read_span;
  logic             read_primed, read_seen_pass, read_lead_gap, read_in_gap, read_have_gap;
  logic             read_second_open, read_second_gap, read_prev_pass, read_result;

  always_comb begin
    read_mode = '0;
    read_code = '0;
    read_left = '0;
    read_right = '0;
    read_span = '0;
    read_high = '0;
    read_primed = '0;
    read_seen_pass = '0;
    read_lead_gap = '0;
    read_in_gap = '0;
    read_have_gap = '0;
    read_second_open = '0;
    read_second_gap = '0;
    read_prev_pass = '0;
    read_result  = 1'b0;
    read_centre  = '0;
    read_trained = '0;
    for (int i = 0; i < LANES; i++) begin
      visit[i] = visit_lane == 4'(i);
      if (visit[i]) begin
        read_mode = read_mode | mode[4*i +: 4];
        read_code = read_code | code[8*i +: 8];
        read_left = read_left | left[8*i +: 8];
        read_right = read_right | right[8*i +: 8];
        read_span = read_span | span[3*i +: 3];
        read_high = read_high | high[8*i +: 8];
        read_primed = read_primed | primed[i];
        read_seen_pass = read_seen_pass | seen_pass[i];
        read_lead_gap = read_lead_gap | lead_gap[i];
        read_in_gap = read_in_gap | in_gap[i];
        read_have_gap = read_have_gap | have_gap[i];
        read_second_open = read_second_open | second_open[i];
        read_second_gap = read_second_gap | second_gap[i];
        read_prev_pass = read_prev_pass | prev_pass[i];
        read_result  = read_result | trial_pass[i];
        read_centre  = read_centre | codes_now[8*i +: 8];
        read_trained = read_trained | widths_now[8*i +: 8];
      end
    end
  end

  // Hold the entry for the step in the next clock, so that no path runs from the lane number through
  // the read and the arithmetic back into the register file. The copy needs no reset, because only a
  // step writes it back and a step always follows its read.
  always_ff @(posedge clk)
    if (visiting) begin
      now_mode        <= read_mode;
      now_code        <= read_code;
      now_left        <= read_left;
      now_right       <= read_right;
      now_span        <= read_span;
      now_high        <= read_high;
      now_primed      <= read_primed;
      now_seen_pass   <= read_seen_pass;
      now_lead_gap    <= read_lead_gap;
      now_in_gap      <= read_in_gap;
      now_have_gap    <= read_have_gap;
      now_second_open <= read_second_open;
      now_second_gap  <= read_second_gap;
      now_prev_pass   <= read_prev_pass;
      result          <= read_result;
      centre          <= read_centre;
      trained         <= read_trained;
    end

  // Lane under the step
  logic [LANES-1:0] step;

  for (genvar i = 0; i < LANES; i++) begin : write
    assign step[i] = step_lane == 4'(i);
  end

  logic        issue;
  logic        record_ui;
  logic [9:0]  code_wide;
  logic [7:0]  quarter;
  logic [7:0]  half;
  logic [7:0]  right_start;
  logic [7:0]  new_low, new_high;
  logic        halving_now;
  logic        toward_high;
  logic [2:0]  far_span;
  logic [7:0]  offset_base, offset;
  logic        offset_down;
  logic [8:0]  offset_sum;
  logic [7:0]  offset_code;
  logic [8:0]  to_centre;
  logic [7:0]  width_found;
  logic [2:0]  new_span;
  logic [2:0]  step_span;
  logic        open_interval;
  logic [9:0]  gap_twice;
  logic [10:0] gap_up;
  logic [9:0]  gap_down;
  logic [7:0]  gap_width;
  logic [8:0]  ui_distance;
  logic [9:0]  beyond_gap;
  logic [7:0]  middle;
  logic [7:0]  window_centre;
  logic [7:0]  gap_above;
  logic [7:0]  gap_below;
  logic        left_side;
  logic        below;
  logic        beyond;

  assign now_first_step  = now_primed;
  assign now_outward     = now_seen_pass;
  assign now_left_found  = now_in_gap;
  assign now_right_found = now_have_gap;
  assign now_low_result  = now_prev_pass;
  assign recentring      = now_mode == M_RC_START || now_mode == M_LEFT || now_mode == M_LEFT_FINE ||
                           now_mode == M_RIGHT || now_mode == M_RIGHT_FINE || now_mode == M_RC_PLACE;

  assign quarter       = {2'b0, trained[7:2]};
  assign half          = {1'b0, trained[7:1]};
  assign code_wide     = {2'b0, now_code};
  assign halving_now   = now_mode == M_FINE_FIRST || now_mode == M_FINE_SECOND || now_mode == M_LEFT_FINE ||
                         now_mode == M_RIGHT_FINE;
  assign left_side     = now_mode == M_LEFT;

  // Interval under halving; its width fits in three bits
  assign now_low       = now_high - {5'd0, now_span};
  assign new_low       = (result == now_low_result) ? now_code : now_low;
  assign new_high      = (result == now_low_result) ? now_high : now_code;
  assign new_span      = 3'(new_high[2:0] - new_low[2:0]);
  assign open_interval = new_span > 3'd1;

  // Placement and the UI measured in the sweep
  assign gap_twice     = {2'b0, now_left} + {2'b0, now_right};
  assign gap_up        = {1'b0, gap_twice} + {2'b0, ui_used};
  assign gap_down      = gap_twice - {1'b0, ui_used};
  assign width_found   = now_right - now_left;
  assign gap_width     = ui_used[7:0] + ~width_found;
  assign ui_distance   = 9'((({2'b0, now_high} + code_wide - 10'd4) - gap_twice) >> 1);
  assign beyond_gap    = {2'b0, now_right} + 10'd4 + {2'b0, ui_codes[8:1]};
  assign window_centre = gap_twice[8:1];
  assign gap_above     = gap_up[8:1];
  assign gap_below     = gap_down[8:1];

  // Steps of re-centring against the present code
  assign below         = now_code < now_high;
  assign to_centre     = {1'b0, centre} - {1'b0, now_code};
  assign step_span     = below ? 3'(now_high[2:0] - now_code[2:0]) : 3'(now_code[2:0] - now_high[2:0]);

  // Middle of the interval or of a re-centring step. The far end lies at most four codes from the code,
  // so the code moves by half that width and no full adder sits behind the read of the entry.
  assign toward_high = halving_now ? result == now_low_result : below;
  assign far_span    = halving_now ? new_span : step_span;
  assign middle      = toward_high ? now_code + 8'(far_span >> 1) : now_code - 8'((far_span + 3'd1) >> 1);

  // One adder for the codes a quarter window from the centre and half a window from an edge found
  always_comb begin
    if (now_mode == M_RC_PLACE && !now_left_found) begin
      offset_base = now_right;
      offset      = half;
      offset_down = 1'b1;
    end else if (now_mode == M_RC_PLACE) begin
      offset_base = now_left;
      offset      = half;
      offset_down = 1'b0;
    end else begin
      offset_base = centre;
      offset      = quarter;
      offset_down = now_mode == M_RC_START;
    end
  end

  assign offset_sum  = {1'b0, offset_base} + {1'b0, offset_down ? ~offset : offset} + 9'(offset_down);
  assign offset_code = offset_down ? (offset_sum[8] ? offset_sum[7:0] : 8'd0) :
                                     (offset_sum[8] ? 8'd255 : offset_sum[7:0]);
  assign right_start = offset_code;

  always_comb begin
    next_mode = now_mode;
    next_code         = now_code;
    next_left         = now_left;
    next_right        = now_right;
    next_span         = now_span;
    next_high         = now_high;
    next_primed       = now_primed;
    next_seen_pass    = now_seen_pass;
    next_lead_gap     = now_lead_gap;
    next_in_gap       = now_in_gap;
    next_have_gap     = now_have_gap;
    next_second_open  = now_second_open;
    next_second_gap   = now_second_gap;
    next_prev_pass    = now_prev_pass;
    next_low_result   = now_low_result;
    next_first_step   = now_first_step;
    next_outward      = now_outward;
    next_left_found   = now_left_found;
    next_right_found  = now_right_found;
    issue     = 1'b0;
    record_ui = 1'b0;
    beyond    = 1'b0;
    case (now_mode)
      M_START: begin
        next_mode = M_COARSE;
        next_code         = '0;
        next_left         = '0;
        next_right        = '0;
        next_high         = '0;
        next_primed       = '0;
        next_seen_pass    = '0;
        next_lead_gap     = '0;
        next_in_gap       = '0;
        next_have_gap     = '0;
        next_second_open  = '0;
        next_second_gap   = '0;
        next_prev_pass    = '0;
        next_low_result   = '0;
        next_first_step   = '0;
        next_outward      = '0;
        next_left_found   = '0;
        next_right_found  = '0;
        issue     = 1'b1;
      end

      // Start a quarter of the trained window inside each side, so that a drift of up to a
      // quarter window still starts in this window and never finds an edge of the next one
      M_RC_START: begin
        next_mode        = M_LEFT;
        next_code        = offset_code;
        next_first_step  = 1'b1;
        next_left_found  = 1'b0;
        next_right_found = 1'b0;
        issue            = 1'b1;
      end

      M_COARSE: begin
        issue = 1'b1;
        // Run code 0 twice and drop the first result: the first window of a training read can
        // still hold bits from before the burst reached the lane, and a false fail at code 0
        // would be taken for a gap below a whole window
        if (!now_primed) begin
          next_primed = 1'b1;
        end else begin
          if (now_code == 8'd0) begin
            next_seen_pass = result;
            next_lead_gap  = !result;
          end else if (result) begin
            if (!now_seen_pass) next_left = now_code;
            if (now_lead_gap)   next_right = now_code;
            next_seen_pass = 1'b1;
            if (now_in_gap) begin
              next_in_gap   = 1'b0;
              next_have_gap = 1'b1;
              next_right    = now_code - 8'd4;
            end
            if (now_second_open) begin
              next_second_open = 1'b0;
              next_second_gap  = 1'b1;
              record_ui        = 1'b1;
            end
          end else if (now_seen_pass && !now_lead_gap && !now_in_gap && !now_have_gap) begin
            next_in_gap = 1'b1;
            next_left   = now_code;
          end else if (now_have_gap && !now_second_open && !now_second_gap && now_prev_pass) begin
            next_second_open = 1'b1;
            next_high        = now_code;
          end
          next_prev_pass = result;

          if (!result && now_seen_pass && now_lead_gap) begin
            // A whole window lies between two failing codes
            next_mode         = M_FINE_FIRST;
            next_span         = 3'd4;
            next_high         = now_left;
            next_low_result   = 1'b0;
            next_code         = now_left - 8'd2;
          end else if ((now_have_gap && ui_codes != 9'd0 && code_wide >= beyond_gap) ||
                       (now_code >= 8'd252 && (now_have_gap || (now_in_gap && result)))) begin
            // A gap and half a UI beyond it, or a gap that reaches the last code
            next_mode       = M_FINE_FIRST;
            next_span       = 3'd4;
            next_high       = now_left;
            next_low_result = 1'b1;
            next_code       = now_left - 8'd2;
          end else if (now_code >= 8'd252) begin
            next_mode = M_FAIL;
            next_code = centre;
            issue     = 1'b0;
          end else begin
            next_code = now_code + 8'd4;
          end
        end
      end

      // Halve the interval around one edge until it is one code wide
      M_FINE_FIRST, M_FINE_SECOND, M_LEFT_FINE, M_RIGHT_FINE: begin
        if (open_interval) begin
          next_span = new_span;
          next_high = new_high;
          next_code = middle;
          issue     = 1'b1;
        end else if (now_mode == M_FINE_FIRST) begin
          next_left       = new_high;
          next_mode       = M_FINE_SECOND;
          next_span       = 3'd4;
          next_high       = now_right + 8'd4;
          next_low_result = now_lead_gap;
          next_code       = now_right + 8'd2;
          issue           = 1'b1;
        end else if (now_mode == M_FINE_SECOND) begin
          next_right = new_low;
          next_mode  = M_PLACE;
        end else if (now_mode == M_LEFT_FINE) begin
          next_left_found = 1'b1;
          next_left       = new_high;
          next_mode       = M_RIGHT;
          next_code       = right_start;
          next_first_step = 1'b1;
          issue           = 1'b1;
        end else begin
          next_right_found = 1'b1;
          next_right       = new_low;
          next_mode        = M_RC_PLACE;
        end
      end

      // Centre of a whole window, else half a UI from the centre of the gap inside the range
      M_PLACE: begin
        next_mode = M_DONE;
        if (now_lead_gap) begin
          next_code  = window_centre;
          next_high = width_found;
        end else if (ui_used != 9'd0 && gap_up <= 11'd510) begin
          next_code  = gap_above;
          next_high = gap_width;
        end else if (ui_used != 9'd0 && gap_twice >= {1'b0, ui_used}) begin
          next_code  = gap_below;
          next_high = gap_width;
        end else begin
          next_code = centre;
          next_mode = M_FAIL;
        end
      end

      // Keep the trained width where only one edge was found
      M_RC_PLACE: begin
        if (now_left_found && now_right_found)
          next_code = window_centre;
        else if (now_left_found || now_right_found)
          next_code = offset_code;
        else
          next_code = centre;
        next_mode = (now_left_found || now_right_found) ? M_DONE : M_FAIL;
      end

      // Step four codes at a time towards the edge, outward while passing, inward while failing
      M_LEFT, M_RIGHT: begin
        issue = 1'b1;
        if (!now_first_step && result != now_outward) begin
          next_mode       = left_side ? M_LEFT_FINE : M_RIGHT_FINE;
          next_span       = step_span;
          next_high       = below ? now_high : now_code;
          next_low_result = below ? result : !result;
          next_code       = middle;
        end else begin
          next_first_step = 1'b0;
          next_outward    = result;
          next_high       = now_code;
          // An edge beyond the range, or no passing code between the expected edge and the centre
          if (result) beyond = left_side ? now_code == 8'd0 : now_code == 8'd255;
          else        beyond = left_side ? $signed(to_centre) <= 0 : $signed(to_centre) >= 0;
          if (beyond) begin
            next_mode       = left_side ? M_RIGHT : M_RC_PLACE;
            next_code       = right_start;
            next_first_step = 1'b1;
            issue           = left_side;
          end else if (result) begin
            if (left_side) next_code = (now_code >= 8'd4) ? now_code - 8'd4 : 8'd0;
            else           next_code = (now_code > 8'd251) ? 8'd255 : now_code + 8'd4;
          end else begin
            if (left_side) next_code = ($signed(to_centre) < 9'sd4) ? centre : now_code + 8'd4;
            else           next_code = ($signed(to_centre) > -9'sd4) ? centre : now_code - 8'd4;
          end
        end
      end

      default: ;
    endcase
  end

  assign halving_next = next_mode == M_FINE_FIRST || next_mode == M_FINE_SECOND || next_mode == M_LEFT_FINE ||
                        next_mode == M_RIGHT_FINE;

  // Engine: take a lane one clock, read its entry the next and step it in the third
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= '0;
      code          <= '0;
      primed        <= '0;
      seen_pass     <= '0;
      lead_gap      <= '0;
      in_gap        <= '0;
      have_gap      <= '0;
      second_open   <= '0;
      second_gap    <= '0;
      prev_pass     <= '0;
      pending       <= '0;
      answered      <= '0;
      trial_request <= '0;
      visiting      <= 1'b0;
      visit_lane    <= '0;
      stepping      <= 1'b0;
      step_lane     <= '0;
      ui_measured   <= '0;
      ui_lane       <= '0;
      ui_valid      <= 1'b0;
    end else if (begin_deskew || begin_recentre) begin
      mode     <= {LANES{begin_deskew ? M_START : M_RC_START}};
      pending  <= '0;
      answered <= '0;
      visiting <= 1'b0;
      stepping <= 1'b0;
      ui_valid <= 1'b0;
    end else begin
      pending  <= pending & ~answer_event;
      answered <= answered | answer_event;

      if (active && next_found) begin
        visiting            <= 1'b1;
        visit_lane          <= next_lane;
        answered[next_lane] <= 1'b0;
      end else begin
        visiting <= 1'b0;
      end

      stepping  <= visiting;
      step_lane <= visit_lane;

      if (stepping) begin
        for (int i = 0; i < LANES; i++)
          if (step[i]) begin
            mode[4*i +: 4] <= next_mode;
            code[8*i +: 8] <= next_code;
            primed[i] <= recentring ? next_first_step : next_primed;
            seen_pass[i] <= recentring ? next_outward : next_seen_pass;
            lead_gap[i] <= next_lead_gap;
            in_gap[i] <= recentring ? next_left_found : next_in_gap;
            have_gap[i] <= recentring ? next_right_found : next_have_gap;
            second_open[i] <= next_second_open;
            second_gap[i] <= next_second_gap;
            prev_pass[i] <= halving_next ? next_low_result : next_prev_pass;
            if (issue) begin
              trial_request[i] <= !trial_request[i];
              pending[i]       <= 1'b1;
            end
          end
        if (record_ui && (!ui_valid || step_lane < ui_lane)) begin
          ui_measured <= ui_distance;
          ui_lane     <= step_lane;
          ui_valid    <= 1'b1;
        end
      end
    end
  end

  // Register the UI before placement, because the path runs through the lanes' modes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ui_used  <= '0;
      ui_ready <= 1'b0;
    end else begin
      ui_used  <= (ui_codes != 9'd0) ? ui_codes : (ui_valid ? ui_measured : NOMINAL_UI_CODES);
      ui_ready <= ui_codes != 9'd0 || !(|coarse);
    end
  end

  // Marks, edges and the interval have no reset, because a deskew clears them in its first step and
  // re-centring writes each of them before it reads it
  always_ff @(posedge clk)
    if (!(begin_deskew || begin_recentre) && stepping)
      for (int i = 0; i < LANES; i++)
        if (step[i]) begin
          left[8*i +: 8]  <= next_left;
          right[8*i +: 8] <= next_right;
          span[3*i +: 3]  <= next_span;
          high[8*i +: 8]  <= next_high;
        end

endmodule
