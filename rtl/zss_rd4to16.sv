// Read nibbles to word
module zss_rd4to16 (
  input  logic        rclk,
  input  logic        rst_n,
  input  logic [3:0]  q,
  input  logic [1:0]  phase,
  output logic [3:0]  arrived,      // q as registered at the last rclk edge
  output logic [3:0]  nibble,
  output logic [15:0] word,
  output logic        load_toggle,
  input  logic [2:0]  wrong_count,
  output logic [4:0]  word_errors
);

  logic [1:0]  count;
  logic [23:0] history;
  logic [27:0] window;
  logic [15:0] taps;
  logic [4:0]  tally;

  // Window of 28 bits, oldest at bit 0. The bits are taken into a register of their own first, because the
  // last of them changes less than 70 ps before the rclk edge.
  assign window = {arrived, history};
  assign nibble = history[23:20];

  // Take taps 4p bits older for phase p, so every phase loads the same word
  assign taps = phase == 2'd0 ? window[27:12] :
                phase == 2'd1 ? window[23:8]  :
                phase == 2'd2 ? window[19:4]  : window[15:0];

  // Shift history and load in cycle `phase`
  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= 2'd0;
      arrived     <= '0;
      history     <= '0;
      load_toggle <= 1'b0;
    end else begin
      count   <= count + 2'd1;
      arrived <= q;
      history <= window[27:4];
      if (count == phase) load_toggle <= ~load_toggle;
    end
  end

  // The word has no reset, because the capture takes it only after its load toggle
  always_ff @(posedge rclk)
    if (count == phase) word <= taps;

  // Hand the PRBS7 errors over with the word, so the capture's clock takes them as safely as the word
  always_ff @(posedge rclk)
    if (count == phase) begin
      word_errors <= tally;
      tally       <= 5'(wrong_count);
    end else begin
      tally <= tally + 5'(wrong_count);
    end

endmodule
