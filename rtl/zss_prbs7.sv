// PRBS7 generator and checker
module zss_prbs7 #(
  parameter int WIDTH = 16,
  parameter int MAX_ERRORS = 255,  // the error count saturates here
  parameter bit COUNT_LATE = 1,    // count each clock's wrong bits a clock late
  parameter bit CHECK_RESET = 1    // reset the checker, not needed where every use starts with a clear
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             gen_enable,
  output logic [WIDTH-1:0] gen_bits,
  input  logic             check_enable,
  input  logic [WIDTH-1:0] check_bits,
  input  logic             check_clear,
  output logic             check_locked,
  output logic [7:0]       check_errors,
  output logic [WIDTH-1:0] check_wrong     // bits of a clock that were wrong, as counted
);

  localparam int COUNT_BITS = $clog2(WIDTH + 1);
  localparam int ERROR_BITS = $clog2(MAX_ERRORS + 1);

  // Run x^7 + x^6 + 1 for WIDTH bits. The state holds the next seven bits, the next one at bit 6.
  function automatic logic [WIDTH+6:0] run(input logic [6:0] start);
    logic [6:0]       state;
    logic [WIDTH-1:0] bits;
    state = start;
    for (int i = 0; i < WIDTH; i++) begin
      bits[i] = state[6];
      state   = {state[5:0], state[6] ^ state[5]};
    end
    return {bits, state};
  endfunction

  // Continue a sequence from its last seven bits, the newest at bit 0
  function automatic logic [WIDTH+6:0] extend(input logic [6:0] start);
    logic [6:0]       state;
    logic [WIDTH-1:0] bits;
    state = start;
    for (int i = 0; i < WIDTH; i++) begin
      bits[i] = state[6] ^ state[5];
      state   = {state[5:0], bits[i]};
    end
    return {bits, state};
  endfunction

  // Shift received bits into the last seven, the newest at bit 0
  function automatic logic [6:0] shift_in(input logic [6:0] start, input logic [WIDTH-1:0] bits);
    logic [6:0] state;
    state = start;
    for (int i = 0; i < WIDTH; i++)
      state = {state[5:0], bits[i]};
    return state;
  endfunction

  function automatic logic [COUNT_BITS-1:0] count_ones(input logic [WIDTH-1:0] bits);
    logic [COUNT_BITS-1:0] total;
    total = '0;
    for (int i = 0; i < WIDTH; i++)
      total = total + COUNT_BITS'(bits[i]);
    return total;
  endfunction

  // Generator
  logic [6:0] gen_state;
  logic [6:0] gen_next;

  assign {gen_bits, gen_next} = run(gen_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gen_state <= 7'h7F;
    else if (gen_enable)
      gen_state <= gen_next;
  end

  // Checker
  logic             check_rst_n;
  logic [6:0]       check_state;
  logic [2:0]       seed_count;
  logic [6:0]       seeded;
  logic [WIDTH-1:0] predicted;
  logic [6:0]       predicted_state;
  logic [WIDTH-1:0] wrong;
  logic [8:0]       error_sum;
  logic [ERROR_BITS-1:0] errors;    // only the bits that the saturating count can reach

  assign seeded = shift_in(check_state, check_bits);
  assign {predicted, predicted_state} = extend(check_state);
  assign error_sum = 9'(errors) + 9'(count_ones(wrong));

  // Predict from the local state, never from the received bits, so one wrong bit counts once.
  // Lock only on a non-zero seed, because an all-zero state predicts a stuck-low line as clean.
  // In the 2 GHz strobe domain the wrong bits of a clock are held and counted one clock later.
  logic [WIDTH-1:0] wrong_now;

  assign wrong_now = (check_enable && check_locked) ? predicted ^ check_bits : '0;

  // A reset that never asserts leaves flops without one
  assign check_rst_n = CHECK_RESET ? rst_n : 1'b1;

  if (COUNT_LATE) begin : late
    always_ff @(posedge clk or negedge check_rst_n) begin
      if (!check_rst_n)     wrong <= '0;
      else if (check_clear) wrong <= '0;
      else                  wrong <= wrong_now;
    end
  end else begin : direct
    assign wrong = wrong_now;
  end

  always_ff @(posedge clk or negedge check_rst_n) begin
    if (!check_rst_n)
      errors <= '0;
    else if (check_clear)
      errors <= '0;
    else
      errors <= (error_sum > 9'(MAX_ERRORS)) ? ERROR_BITS'(MAX_ERRORS) : error_sum[ERROR_BITS-1:0];
  end
  assign check_errors = 8'(errors);
  assign check_wrong  = wrong;

  always_ff @(posedge clk or negedge check_rst_n) begin
    if (!check_rst_n) begin
      check_state  <= '0;
      seed_count   <= '0;
      check_locked <= 1'b0;
    end else if (check_clear) begin
      check_state  <= '0;
      seed_count   <= '0;
      check_locked <= 1'b0;
    end else if (check_enable) begin
      if (check_locked) begin
        check_state  <= predicted_state;
      end else begin
        check_state <= seeded;
        if (int'(seed_count) + WIDTH >= 7) begin
          seed_count   <= 3'd7;
          check_locked <= seeded != 7'd0;
        end else begin
          seed_count <= seed_count + 3'(WIDTH);
        end
      end
    end
  end

endmodule
