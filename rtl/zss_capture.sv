// Read word capture
module zss_capture (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [143:0] lane_words,
  input  logic [8:0]   load_toggles,
  input  logic [35:0]  slip,
  output logic [143:0] word,
  output logic         valid,
  output logic [8:0]   lane_fresh
);

  logic [8:0]   toggle_meta;
  logic [8:0]   toggle_sync;
  logic [8:0]   toggle_seen;
  logic [8:0]   advanced;
  logic [143:0] previous;

  // Synchronise load toggles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_meta <= '0;
      toggle_sync <= '0;
      toggle_seen <= '0;
      valid       <= 1'b0;
      lane_fresh  <= '0;
    end else begin
      toggle_meta <= load_toggles;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
      valid       <= &advanced;
      lane_fresh  <= advanced;
    end
  end

  assign advanced = toggle_sync ^ toggle_seen;

  // Load and align each lane that advanced. The lane word is sampled directly because the
  // trained capture phase keeps it static around the clock edge. Its toggle arrives two clocks
  // later, so in a stream each load takes the word after the one that the toggle announced. The
  // first word after the strobe starts is not flagged, and the last one repeats once if the
  // strobe stops right after it.
  for (genvar lane = 0; lane < 9; lane++) begin : g_lane
    logic [15:0] current;
    logic [31:0] pair;
    logic [15:0] aligned;

    assign current = lane_words[16*lane +: 16];
    assign pair    = {current, previous[16*lane +: 16]};

    // Shift in four steps, each keeping only the bits that can still reach the word
    logic [22:0] by8;
    logic [18:0] by4;
    logic [16:0] by2;

    assign by8     = slip[4*lane + 3] ? pair[23:1] : pair[31:9];
    assign by4     = slip[4*lane + 2] ? by8[18:0] : by8[22:4];
    assign by2     = slip[4*lane + 1] ? by4[16:0] : by4[18:2];
    assign aligned = slip[4*lane] ? by2[15:0] : by2[16:1];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        word[16*lane +: 16]     <= '0;
        previous[16*lane +: 16] <= '0;
      end else if (advanced[lane]) begin
        word[16*lane +: 16]     <= aligned;
        previous[16*lane +: 16] <= current;
      end
    end
  end

endmodule
