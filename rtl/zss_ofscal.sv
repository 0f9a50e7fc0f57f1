// Slicer offset calibration of one lane

module zss_ofscal #(
  parameter int SETTLE = 2,
  parameter int WINDOW = 8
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
  logic       request;
  logic [2:0] request_sync;
  logic       counting;
  logic [3:0] count;
  logic [4:0] ones_rise, ones_fall;
  logic [4:0] ones_rise_next, ones_fall_next;
  logic       answer;
  logic       decision_rise, decision_fall;

  assign ones_rise_next = ones_rise + 5'(rd_q[0]) + 5'(rd_q[2]);
  assign ones_fall_next = ones_fall + 5'(rd_q[1]) + 5'(rd_q[3]);

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      request_sync  <= '0;
      counting      <= 1'b0;
      count         <= '0;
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
        ones_rise <= '0;
        ones_fall <= '0;
      end else if (counting) begin
        count <= count + 4'd1;
        if (count >= SETTLE) begin
          ones_rise <= ones_rise_next;
          ones_fall <= ones_fall_next;
        end
        if (count == 4'(SETTLE + WINDOW - 1)) begin
          counting      <= 1'b0;
          decision_rise <= ones_rise_next > 5'(WINDOW);
          decision_fall <= ones_fall_next > 5'(WINDOW);
          answer        <= !answer;
        end
      end
    end
  end

  // Word domain: successive approximation, sign first, then magnitude bits 5 to 0
  logic [2:0] answer_sync;
  logic [2:0] step;
  logic       sign_rise, sign_fall;
  logic [5:0] magnitude_rise, magnitude_fall;
  logic [5:0] bit_under_test;

  assign answer_seen = busy && (answer_sync[2] != answer_sync[1]);
  assign trim_rise   = {sign_rise, magnitude_rise};
  assign trim_fall   = {sign_fall, magnitude_fall};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) answer_sync <= '0;
    else        answer_sync <= {answer_sync[1:0], answer};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request        <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      step           <= '0;
      sign_rise      <= 1'b0;
      sign_fall      <= 1'b0;
      magnitude_rise <= '0;
      magnitude_fall <= '0;
      bit_under_test <= '0;
      fail_rise      <= 1'b0;
      fail_fall      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy           <= 1'b1;
        step           <= '0;
        sign_rise      <= 1'b0;
        sign_fall      <= 1'b0;
        magnitude_rise <= '0;
        magnitude_fall <= '0;
        bit_under_test <= '0;
        request        <= !request;
      end else if (answer_seen) begin
        // A decision of 1 means a positive offset, so the trim is set negative
        if (step == 3'd0) begin
          sign_rise      <= decision_rise;
          sign_fall      <= decision_fall;
          magnitude_rise <= 6'b100000;
          magnitude_fall <= 6'b100000;
          bit_under_test <= 6'b100000;
        end else begin
          if (decision_rise == sign_rise)
            magnitude_rise <= (magnitude_rise | (bit_under_test >> 1));
          else
            magnitude_rise <= (magnitude_rise & ~bit_under_test) | (bit_under_test >> 1);
          if (decision_fall == sign_fall)
            magnitude_fall <= (magnitude_fall | (bit_under_test >> 1));
          else
            magnitude_fall <= (magnitude_fall & ~bit_under_test) | (bit_under_test >> 1);
          bit_under_test <= bit_under_test >> 1;
        end

        if (step == 3'd6) begin
          // Fail only when the decision kept its sign even at full scale
          busy      <= 1'b0;
          done      <= 1'b1;
          fail_rise <= (decision_rise == sign_rise) && (&magnitude_rise);
          fail_fall <= (decision_fall == sign_fall) && (&magnitude_fall);
        end else begin
          step    <= step + 3'd1;
          request <= !request;
        end
      end
    end
  end

endmodule
