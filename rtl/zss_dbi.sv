// Data bus inversion (DBI-AC)
module zss_dbi (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         wr_valid,
  input  logic [127:0] wr_data,
  output logic [143:0] wr_word,
  input  logic [143:0] rd_word,
  output logic [127:0] rd_data
);

  logic [7:0]  line [17];
  logic [15:0] many;
  logic [15:0] few;
  logic [15:0] invert;
  logic [3:0]  idle_toggles;
  logic        idle_invert;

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

  // Chain the decisions. Against an inverted previous beat, t raw toggles become 8 - t, so a beat
  // inverts the previous decision when t > 4, keeps it when t < 4, and is never inverted when t = 4.
  // Each beat is thus a step (fixed, value) on the previous decision, and the steps are combined as a
  // prefix in four levels rather than one after another, because sixteen chained beats do not fit in a
  // word clock at the slow corner.
  always_comb begin
    logic [15:0] fixed, value, fixed_next, value_next;
    fixed = ~(many | few);
    value = many;
    for (int level = 0; level < 4; level++) begin
      for (int beat = 0; beat < 16; beat++) begin
        if (beat >= (1 << level)) begin
          fixed_next[beat] = fixed[beat] | fixed[beat - (1 << level)];
          value_next[beat] = fixed[beat] ? value[beat] : value[beat] ^ value[beat - (1 << level)];
        end else begin
          fixed_next[beat] = fixed[beat];
          value_next[beat] = value[beat];
        end
      end
      fixed = fixed_next;
      value = value_next;
    end
    invert = value;
  end

  // Decide the idle word, all zeros, from the last beat sent. Its first beat inverts when more than
  // four lanes would toggle, and the rest follow it.
  always_comb begin
    idle_toggles = '0;
    for (int lane = 0; lane < 8; lane++)
      idle_toggles = idle_toggles + {3'd0, line[0][lane]};
  end

  assign idle_invert = idle_toggles > 4'd4;

  // Register the write word. The valid bit selects between the data's and the idle word's decisions
  // last, because it arrives late from the controller and fans out to every bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr_word <= '0;
    end else if (enable) begin
      for (int lane = 0; lane < 8; lane++)
        wr_word[16*lane +: 16] <= wr_valid ? wr_data[16*lane +: 16] ^ invert : {16{idle_invert}};
      wr_word[143:128] <= wr_valid ? invert : {16{idle_invert}};
    end else begin
      wr_word <= {16'd0, wr_valid ? wr_data : 128'd0};
    end
  end

  // Decode the read word
  assign rd_data = rd_word[127:0] ^ {8{enable ? rd_word[143:128] : 16'd0}};

endmodule
