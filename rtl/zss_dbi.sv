// Data bus inversion (DBI-AC)
module zss_dbi (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic [127:0] wr_data,
  output logic [143:0] wr_word,
  input  logic [143:0] rd_word,
  output logic [127:0] rd_data
);

  logic [7:0]  line [17];
  logic [15:0] many;
  logic [15:0] few;
  logic [15:0] invert;

  // Gather the last beat as sent and the new beats
  always_comb begin
    for (int lane = 0; lane < 8; lane++) begin
      line[0][lane] = wr_word[16*lane + 15];
      for (int beat = 0; beat < 16; beat++)
        line[beat + 1][lane] = wr_data[16*lane + beat];
    end
  end

  // Count raw toggles of each beat in parallel
  always_comb begin
    logic [7:0] changed;
    logic [3:0] toggles;
    for (int beat = 0; beat < 16; beat++) begin
      changed = line[beat + 1] ^ line[beat];
      toggles = '0;
      for (int lane = 0; lane < 8; lane++)
        toggles = toggles + {3'd0, changed[lane]};
      many[beat] = toggles > 4'd4;
      few[beat]  = toggles < 4'd4;
    end
  end

  // Chain the decisions. Against an inverted previous beat, t raw toggles become 8 - t, so a
  // beat after an inverted one is inverted when t < 4 instead of t > 4.
  always_comb begin
    logic previous_inverted;
    previous_inverted = 1'b0;
    for (int beat = 0; beat < 16; beat++) begin
      invert[beat]      = previous_inverted ? few[beat] : many[beat];
      previous_inverted = invert[beat];
    end
  end

  // Register the write word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr_word <= '0;
    end else if (enable) begin
      for (int lane = 0; lane < 8; lane++)
        wr_word[16*lane +: 16] <= wr_data[16*lane +: 16] ^ invert;
      wr_word[143:128] <= invert;
    end else begin
      wr_word <= {16'd0, wr_data};
    end
  end

  // Decode the read word
  assign rd_data = rd_word[127:0] ^ {8{enable ? rd_word[143:128] : 16'd0}};

endmodule
