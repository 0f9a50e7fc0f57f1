// Offset calibration engine of the byte's slicers

module zss_calib #(
  parameter int LANES       = 9,
  parameter int WINDOW      = 8,
  parameter int FINE_WINDOW = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic [LANES-1:0]   lanes,          // lanes to calibrate, taken with start

  // decision counters of the lanes
  output logic [LANES-1:0]   request,        // toggles once a count
  output logic [LANES-1:0]   fine,
  input  logic [LANES-1:0]   answer_event,
  input  logic [7*LANES-1:0] ones_rise,
  input  logic [7*LANES-1:0] ones_fall,

  output logic               busy,
  output logic               answer_seen,
  output logic               done,           // last clock of busy, the trims final
  output logic [7*LANES-1:0] trim_rise,
  output logic [7*LANES-1:0] trim_fall,
  output logic [2*LANES-1:0] fail          // [2i] slicer R, [2i+1] slicer F of lane i
);

  localparam int SLICERS = 2 * LANES;
  localparam logic [3:0] LAST_STEP = 4'd9;

  // Per lane: step of the successive approximation
  logic [LANES-1:0]   ready;
  logic [LANES-1:0]   finished;
  logic [4*LANES-1:0] step;

  // Per slicer, index 2*lane + slicer. From bit 0 on the magnitude is counted one code off the
  // result, and clamped marks a result that the step could not leave (63 above it, 0 below it).
  logic [SLICERS-1:0]   sign;
  logic [6*SLICERS-1:0] magnitude;
  logic [SLICERS-1:0]   clamped;
  logic [SLICERS-1:0]   best_above;      // the count one code above the result lay nearest half
  logic [6*SLICERS-1:0] best_distance;

  for (genvar i = 0; i < LANES; i++) begin : lane
    assign fine[i]             = step[4*i +: 4] >= 4'd5;
    assign trim_rise[7*i +: 7] = {sign[2*i], magnitude[12*i +: 6]};
    assign trim_fall[7*i +: 7] = {sign[2*i+1], magnitude[12*i+6 +: 6]};
    assign finished[i]         = step[4*i +: 4] > LAST_STEP;
  end

  assign answer_seen = busy && |answer_event;
  assign done        = busy && !abort && !start && &finished;

  // Successive approximation of one slicer: sign first, then magnitude bits 5 to 0, keeping a bit
  // while the decision keeps its first value. A wrong majority near the trip point leaves the code a
  // step off, so the counts one above the result, at it and one below it are taken again and the one
  // nearest half is kept. The state is {sign, magnitude, clamped, best_above, best_distance, fail}.
  function automatic logic [15:0] approach(input logic [3:0] step_now, input logic decision,
                                           input logic [6:0] ones, input logic [15:0] state);
    logic       sign_now, clamped_now, best_above, fail_now;
    logic [5:0] magnitude_now, best_distance;
    logic [5:0] bit_under_test, kept, distance, result;
    {sign_now, magnitude_now, clamped_now, best_above, best_distance, fail_now} = state;
    result         = magnitude_now;
    bit_under_test = (step_now == 4'd0) ? 6'd0 : 6'b100000 >> (step_now - 4'd1);
    kept           = (decision == sign_now) ? magnitude_now : (magnitude_now & ~bit_under_test);
    distance       = 6'((ones > 7'(FINE_WINDOW)) ? ones - 7'(FINE_WINDOW) : 7'(FINE_WINDOW) - ones);
    case (step_now)
      // A decision of 1 means a positive offset, so the trim is set negative
      4'd0: begin
        sign_now      = decision;
        magnitude_now = 6'b100000;
      end

      // Fail only when the decision kept its sign even at full scale
      4'd6: begin
        fail_now      = (decision == sign_now) && (&magnitude_now);
        clamped_now   = &kept;
        magnitude_now = (&kept) ? kept : kept + 6'd1;
      end

      // Counted one above the result
      4'd7: begin
        result        = clamped_now ? magnitude_now : magnitude_now - 6'd1;
        best_above    = 1'b1;
        best_distance = distance;
        magnitude_now = result;
      end

      // Counted at the result
      4'd8: begin
        if (distance <= best_distance) begin
          best_above    = 1'b0;
          best_distance = distance;
        end
        clamped_now   = magnitude_now == '0;
        magnitude_now = (magnitude_now == '0) ? magnitude_now : magnitude_now - 6'd1;
      end

      // Counted one below the result
      4'd9: begin
        result = clamped_now ? magnitude_now : magnitude_now + 6'd1;
        if (fail_now)                       magnitude_now = result;
        else if (distance >= best_distance) magnitude_now = (best_above && !(&result)) ? result + 6'd1 : result;
      end

      default: magnitude_now = kept | (bit_under_test >> 1);
    endcase
    return {sign_now, magnitude_now, clamped_now, best_above, best_distance, fail_now};
  endfunction

  // Visit order: the lowest lane with a finished count, both slicers at once
  logic             visiting;
  logic [3:0]       visit_lane;
  logic [3:0]       next_lane;
  logic             next_found;

  zss_lowest #(.N(LANES)) u_next (.request(ready), .index(next_lane), .found(next_found));

  logic [3:0]  lane_step;
  logic [15:0] rise_state, fall_state;
  logic [15:0] rise_next, fall_next;

  // Read the visited lane as an AND-OR of the lanes, cheaper than a shifter on the packed vectors
  logic [LANES-1:0] visit;
  logic             lane_decision_rise, lane_decision_fall;
  logic [6:0]       lane_ones_rise, lane_ones_fall;

  always_comb begin
    lane_step          = '0;
    rise_state         = '0;
    fall_state         = '0;
    lane_ones_rise     = '0;
    lane_ones_fall     = '0;
    for (int i = 0; i < LANES; i++) begin
      visit[i] = visit_lane == 4'(i);
      if (visit[i]) begin
        lane_step          = lane_step | step[4*i +: 4];
        rise_state         = rise_state | {sign[2*i], magnitude[12*i +: 6], clamped[2*i], best_above[2*i],
                                           best_distance[12*i +: 6], fail[2*i]};
        fall_state         = fall_state | {sign[2*i+1], magnitude[12*i+6 +: 6], clamped[2*i+1], best_above[2*i+1],
                                           best_distance[12*i+6 +: 6], fail[2*i+1]};
        lane_ones_rise     = lane_ones_rise | ones_rise[7*i +: 7];
        lane_ones_fall     = lane_ones_fall | ones_fall[7*i +: 7];
      end
    end
  end

  // The majority of each count, over the window that the lane's step asked for
  logic [6:0] half;

  assign half               = (lane_step >= 4'd5) ? 7'(FINE_WINDOW) : 7'(WINDOW);
  assign lane_decision_rise = lane_ones_rise > half;
  assign lane_decision_fall = lane_ones_fall > half;

  assign rise_next = approach(lane_step, lane_decision_rise, lane_ones_rise, rise_state);
  assign fall_next = approach(lane_step, lane_decision_fall, lane_ones_fall, fall_state);

  // Engine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      request       <= '0;
      ready         <= '0;
      step          <= '0;
      visiting      <= 1'b0;
      visit_lane    <= '0;
      fail          <= '0;
    end else begin
      if (abort) begin
        busy     <= 1'b0;
        visiting <= 1'b0;
        ready    <= '0;
      end else if (start) begin
        // Lanes left out start finished and get no count
        busy      <= 1'b1;
        visiting  <= 1'b0;
        ready     <= '0;
        request   <= request ^ lanes;
        for (int i = 0; i < LANES; i++)
          step[4*i +: 4] <= lanes[i] ? 4'd0 : LAST_STEP + 4'd1;
      end else if (busy) begin
        ready <= ready | answer_event;
        if (next_found) begin
          visiting          <= 1'b1;
          visit_lane        <= next_lane;
          ready[next_lane]  <= 1'b0;
        end else begin
          visiting <= 1'b0;
        end

        // Both slicers, then the lane's next count unless it is finished
        if (visiting)
          for (int i = 0; i < LANES; i++)
            if (visit[i]) begin
              fail[2*i]      <= rise_next[0];
              fail[2*i+1]    <= fall_next[0];
              step[4*i +: 4] <= lane_step + 4'd1;
              if (lane_step != LAST_STEP) request[i] <= !request[i];
            end

        if (&finished)
          busy <= 1'b0;
      end
    end
  end

  // The codes and the fields of the final steps have no reset, because a start clears the codes and
  // every field is written in an earlier step than the one that reads it
  always_ff @(posedge clk)
    if (!abort && start) begin
      sign      <= '0;
      magnitude <= '0;
    end else if (!abort && busy && visiting) begin
      for (int i = 0; i < LANES; i++)
        if (visit[i]) begin
          {sign[2*i], magnitude[12*i +: 6], clamped[2*i], best_above[2*i], best_distance[12*i +: 6]}
            <= rise_next[15:1];
          {sign[2*i+1], magnitude[12*i+6 +: 6], clamped[2*i+1], best_above[2*i+1], best_distance[12*i+6 +: 6]}
            <= fall_next[15:1];
        end
    end

endmodule
