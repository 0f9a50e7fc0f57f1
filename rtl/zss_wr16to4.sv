// Write word to nibbles
module zss_wr16to4 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [3:0]  nibble
);

  logic [1:0]  count;
  logic [11:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 2'd0;
    else        count <= count + 2'd1;
  end

  // Sample the word only on count 0, one ph180 period after the wclk edge, because the word
  // changes on the wclk edge that coincides with the ph180 edge of count 3. The nibble register
  // is reset synchronously, so that it maps to a flop without asynchronous pins, whose faster
  // clock-to-output keeps the nibble inside the serialiser's window.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      held   <= '0;
      nibble <= '0;
    end else if (count == 2'd0) begin
      nibble <= word[3:0];
      held   <= word[15:4];
    end else begin
      nibble <= held[3:0];
      held   <= {4'd0, held[11:4]};
    end
  end

endmodule
