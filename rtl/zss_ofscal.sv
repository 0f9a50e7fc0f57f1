// Slicer offset calibration of one lane

module zss_ofscal #(
  parameter int SETTLE = 2,
  parameter int WINDOW = 8,
  parameter int FINE_WINDOW = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,

  // strobe domain of the lane
  input  logic       rclk,
  input  logic       rrst_n,
  input  logic [3:0] rd_q,

  output logic       busy,
  output logic       answer_seen,
  output logic [6:0] trim_rise,
  output logic [6:0] trim_fall,
  output logic       done,
  output logic       fail_rise,
  output logic       fail_fall
);

  // Strobe domain: count the decisions of both slicers over one window
  // The last two bits and the final counts are taken near the trip point, where the slicers' noise is
  // about one trim step, so they take a window four times as long. fine is held from before its request
  // toggles.
  logic       request;
  logic       fine;
  logic [2:0] request_sync;
  logic       counting;
  logic [5:0] count;
  logic [5:0] last;
  logic [6:0] ones_rise, ones_fall;
  logic [6:0] ones_rise_next, ones_fall_next;
  logic [6:0] half;
  logic       answer;
  logic       decision_rise, decision_fall;

  assign ones_rise_next = ones_rise + 7'(rd_q[0]) + 7'(rd_q[2]);
  assign ones_fall_next = ones_fall + 7'(rd_q[1]) + 7'(rd_q[3]);

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      request_sync  <= '0;
      counting      <= 1'b0;
      count         <= '0;
      last          <= '0;
      half          <= '0;
      ones_rise     <= '0;
      ones_fall     <= '0;
      answer        <= 1'b0;
      decision_rise <= 1'b0;
      decision_fall <= 1'b0;
    end else begin
      request_sync <= {request_sync[1:0], request};
      if (request_sync[2] != request_sync[1]) begin
        counting  <= 1'b1;
        count     <= '0;
        last      <= fine ? 6'(SETTLE + FINE_WINDOW - 1) : 6'(SETTLE + WINDOW - 1);
        half      <= fine ? 7'(FINE_WINDOW) : 7'(WINDOW);
        ones_rise <= '0;
        ones_fall <= '0;
      end else if (counting) begin
        count <= count + 6'd1;
        if (count >= 6'(SETTLE)) begin
          ones_rise <= ones_rise_next;
          ones_fall <= ones_fall_next;
        end
        if (count == last) begin
          counting      <= 1'b0;
          decision_rise <= ones_rise_next > half;
          decision_fall <= ones_fall_next > half;
          answer        <= !answer;
        end
      end
    end
  end

  // Word domain: successive approximation, sign first, then magnitude bits 5 to 0
  // A wrong majority near the trip point leaves the code a step off, so the result and the codes on
  // either side are counted again, and the lane keeps the one whose count of ones lies nearest half.
  // The counts are stable from the answer's toggle until the next request.
  logic [2:0] answer_sync;
  logic [3:0] step;
  logic       sign_rise, sign_fall;
  logic [5:0] magnitude_rise, magnitude_fall;
  logic [5:0] result_rise, result_fall;
  logic [5:0] best_rise, best_fall;
  logic [6:0] best_distance_rise, best_distance_fall;
  logic [6:0] distance_rise, distance_fall;
  logic [5:0] bit_under_test;
  logic [5:0] kept_rise, kept_fall;

  assign answer_seen   = busy && (answer_sync[2] != answer_sync[1]);
  assign trim_rise     = {sign_rise, magnitude_rise};
  assign trim_fall     = {sign_fall, magnitude_fall};
  assign kept_rise     = (decision_rise == sign_rise) ? magnitude_rise : (magnitude_rise & ~bit_under_test);
  assign kept_fall     = (decision_fall == sign_fall) ? magnitude_fall : (magnitude_fall & ~bit_under_test);
  assign distance_rise = (ones_rise > 7'(FINE_WINDOW)) ? ones_rise - 7'(FINE_WINDOW) : 7'(FINE_WINDOW) - ones_rise;
  assign distance_fall = (ones_fall > 7'(FINE_WINDOW)) ? ones_fall - 7'(FINE_WINDOW) : 7'(FINE_WINDOW) - ones_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) answer_sync <= '0;
    else        answer_sync <= {answer_sync[1:0], answer};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request            <= 1'b0;
      fine               <= 1'b0;
      busy               <= 1'b0;
      done               <= 1'b0;
      step               <= '0;
      sign_rise          <= 1'b0;
      sign_fall          <= 1'b0;
      magnitude_rise     <= '0;
      magnitude_fall     <= '0;
      result_rise        <= '0;
      result_fall        <= '0;
      best_rise          <= '0;
      best_fall          <= '0;
      best_distance_rise <= '0;
      best_distance_fall <= '0;
      bit_under_test     <= '0;
      fail_rise          <= 1'b0;
      fail_fall          <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy           <= 1'b1;
        fine           <= 1'b0;
        step           <= '0;
        sign_rise      <= 1'b0;
        sign_fall      <= 1'b0;
        magnitude_rise <= '0;
        magnitude_fall <= '0;
        bit_under_test <= '0;
        request        <= !request;
      end else if (answer_seen) begin
        case (step)
          // A decision of 1 means a positive offset, so the trim is set negative
          4'd0: begin
            sign_rise      <= decision_rise;
            sign_fall      <= decision_fall;
            magnitude_rise <= 6'b100000;
            magnitude_fall <= 6'b100000;
            bit_under_test <= 6'b100000;
          end

          // Last bit: fail only when the decision kept its sign even at full scale
          4'd6: begin
            fail_rise      <= (decision_rise == sign_rise) && (&magnitude_rise);
            fail_fall      <= (decision_fall == sign_fall) && (&magnitude_fall);
            result_rise    <= kept_rise;
            result_fall    <= kept_fall;
            magnitude_rise <= (&kept_rise) ? kept_rise : kept_rise + 6'd1;
            magnitude_fall <= (&kept_fall) ? kept_fall : kept_fall + 6'd1;
          end

          // Counted once above the result, then at it, then below it
          4'd7: begin
            best_rise          <= magnitude_rise;
            best_fall          <= magnitude_fall;
            best_distance_rise <= distance_rise;
            best_distance_fall <= distance_fall;
            magnitude_rise     <= result_rise;
            magnitude_fall     <= result_fall;
          end
          4'd8: begin
            if (distance_rise <= best_distance_rise) begin
              best_rise          <= result_rise;
              best_distance_rise <= distance_rise;
            end
            if (distance_fall <= best_distance_fall) begin
              best_fall          <= result_fall;
              best_distance_fall <= distance_fall;
            end
            magnitude_rise <= (result_rise == '0) ? result_rise : result_rise - 6'd1;
            magnitude_fall <= (result_fall == '0) ? result_fall : result_fall - 6'd1;
          end
          4'd9: begin
            if (fail_rise)                                 magnitude_rise <= result_rise;
            else if (distance_rise >= best_distance_rise)  magnitude_rise <= best_rise;
            if (fail_fall)                                 magnitude_fall <= result_fall;
            else if (distance_fall >= best_distance_fall)  magnitude_fall <= best_fall;
          end

          default: begin
            magnitude_rise <= kept_rise | (bit_under_test >> 1);
            magnitude_fall <= kept_fall | (bit_under_test >> 1);
            bit_under_test <= bit_under_test >> 1;
          end
        endcase

        if (step == 4'd9) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          step    <= step + 4'd1;
          fine    <= step >= 4'd4;
          request <= !request;
        end
      end
    end
  end

endmodule
