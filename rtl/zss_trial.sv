// Deskew trial checker of one lane

module zss_trial #(
  parameter int SETTLE = 4,    // strobe clocks after a new code before the checker restarts
  parameter int WINDOW = 36    // strobe clocks of one trial, one PRBS7 period after relock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       request,        // toggles once a trial

  input  logic       rclk,
  input  logic       rrst_n,
  input  logic [3:0] nibble,
  input  logic       monitor,        // PRBS7 check of read words, from the word clock
  output logic [2:0] wrong_count,    // wrong bits of an rclk period while monitoring

  output logic       answer_event,   // one clk pulse when the trial has ended
  output logic       pass
);

  logic       requested;
  logic [5:0] count;
  logic       running;
  logic       clear;
  logic       locked;
  logic [7:0] errors;
  logic [3:0] wrong;
  logic       answer;
  logic [2:0] monitor_sync;
  logic       counting;

  // A trial only asks whether any bit was wrong, so the count stops at one and keeps up with 2 GHz.
  // The checker has no reset, because every trial and every PRBS7 check clears it first.
  zss_prbs7 #(.WIDTH(4), .MAX_ERRORS(1), .CHECK_RESET(0)) check (
    .clk         (rclk),
    .rst_n       (rrst_n),
    .gen_enable  (1'b0),
    .gen_bits    (),
    .check_enable(1'b1),
    .check_bits  (nibble),
    .check_clear (clear),
    .check_locked(locked),
    .check_errors(errors),
    .check_wrong (wrong)
  );

  // Take the request into the strobe domain
  zss_toggle_sync request_sync (.clk(rclk), .rst_n(rrst_n), .toggle(request), .event_pulse(requested));

  // Take the PRBS check into the strobe domain. Its start restarts the checker, and the wrong bits are
  // counted from the second clock after, once the checker's state no longer holds a trial's.
  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      monitor_sync <= '0;
      counting     <= 1'b0;
    end else begin
      monitor_sync <= {monitor_sync[1:0], monitor};
      counting     <= monitor_sync[2];
    end
  end

  // Register the count of wrong bits, because the gather's sum of them follows in the same 500 ps
  always_ff @(posedge rclk)
    wrong_count <= counting ? 3'(wrong[0]) + 3'(wrong[1]) + 3'(wrong[2]) + 3'(wrong[3]) : 3'd0;

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      running <= 1'b0;
      clear   <= 1'b0;
      answer  <= 1'b0;
      pass    <= 1'b0;
    end else begin
      clear <= (running && count == 6'(SETTLE - 1)) || (monitor_sync[1] && !monitor_sync[2]);
      if (requested) begin
        running <= 1'b1;
      end else if (running && count == 6'(SETTLE + WINDOW)) begin
        // One clock past the window, because the checker counts each clock's wrong bits a clock late
        running <= 1'b0;
        pass    <= locked && errors == 8'd0;
        answer  <= !answer;
      end
    end
  end

  // The count has no reset, because every request clears it before it is used
  always_ff @(posedge rclk)
    if (requested)    count <= '0;
    else if (running) count <= count + 6'd1;

  // Return the answer through two flops; pass is stable from its toggle until the next request
  zss_toggle_sync answer_sync (.clk(clk), .rst_n(rst_n), .toggle(answer), .event_pulse(answer_event));

endmodule
