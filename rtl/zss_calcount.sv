// Calibration decision counters of one lane

module zss_calcount #(
  parameter int SETTLE      = 2,
  parameter int WINDOW      = 8,
  parameter int FINE_WINDOW = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       request,        // toggles once a count
  input  logic       fine,           // held from before request toggles

  input  logic       rclk,
  input  logic       rrst_n,
  input  logic [3:0] bits,           // rd_q from the gather's input register

  output logic       answer_event,   // one clk pulse when the count has ended
  output logic [6:0] ones_rise,
  output logic [6:0] ones_fall
);

  logic       requested;
  logic       counting;
  logic       long_window;
  logic [5:0] count;
  logic [5:0] last;
  logic [6:0] ones_rise_next, ones_fall_next;
  logic       answer;

  // Slicer R decides q0 and q2, slicer F q1 and q3. The bits come registered, because q3 changes less
  // than 70 ps before the rclk edge and the count's adders may take two strobe periods.
  assign ones_rise_next = ones_rise + 7'(bits[0]) + 7'(bits[2]);
  assign ones_fall_next = ones_fall + 7'(bits[1]) + 7'(bits[3]);
  assign last           = long_window ? 6'(SETTLE + FINE_WINDOW - 1) : 6'(SETTLE + WINDOW - 1);

  // Take the request into the strobe domain
  zss_toggle_sync request_sync (.clk(rclk), .rst_n(rrst_n), .toggle(request), .event_pulse(requested));

  // Count both slicers over one window after the settling periods
  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      counting <= 1'b0;
      answer   <= 1'b0;
    end else if (requested) begin
      counting <= 1'b1;
    end else if (counting && count == last) begin
      counting <= 1'b0;
      answer   <= !answer;
    end
  end

  // The count and the ones have no reset, because every request clears them before they are used
  always_ff @(posedge rclk) begin
    if (requested) begin
      count       <= '0;
      long_window <= fine;
      ones_rise   <= '0;
      ones_fall   <= '0;
    end else if (counting) begin
      count <= count + 6'd1;
      if (count >= 6'(SETTLE)) begin
        ones_rise <= ones_rise_next;
        ones_fall <= ones_fall_next;
      end
    end
  end

  // Return the answer through two flops; the counts are stable from its toggle until the next request
  zss_toggle_sync answer_sync (.clk(clk), .rst_n(rst_n), .toggle(answer), .event_pulse(answer_event));

endmodule
