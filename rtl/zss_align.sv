// Word alignment and capture phase, one comparator bank for the lanes

module zss_align #(
  parameter int LANES = 9
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 abort,
  input  logic [3:0]           base_latency,   // memory's read latency and the read path

  input  logic [16*LANES-1:0]  word,
  input  logic                 word_valid,

  output logic                 train_read,
  output logic [4*LANES-1:0]   slips,
  output logic [1:0]           phase,
  output logic                 checking,
  output logic                 done,
  output logic [LANES-1:0]     aligned,
  output logic                 phase_found,
  output logic [3:0]           latency
);

  // PRBS7 state after 16 bits
  function automatic logic [6:0] prbs_next(input logic [6:0] state);
    logic [6:0] s;
    s = state;
    for (int b = 0; b < 16; b++)
      s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  // Capture phase from the phases that passed and the latency steps between them
  function automatic logic [1:0] pick_phase(input logic [3:0] pass, input logic [2:0] step);
    logic [1:0] first;
    logic [2:0] run;
    logic [1:0] edge_after;
    if (pass == 4'b1111) begin
      edge_after = 2'd3;
      for (int p = 2; p >= 0; p--)
        if (step[p]) edge_after = 2'(p);
      return edge_after + 2'd2;
    end
    first = 2'd0;
    for (int p = 0; p < 4; p++)
      if (!pass[p] && pass[(p + 1) % 4]) first = 2'(p + 1);
    run = 3'd0;
    for (int p = 0; p < 4; p++)
      if (pass[(first + 2'(p)) % 4] && run == 3'(p)) run = run + 3'd1;
    return first + 2'(run >> 1);
  endfunction

  typedef enum logic [2:0] {A_IDLE, A_START, A_FILL, A_SLIP, A_PHASE_SET, A_PHASE_CHECK, A_FINISH} state_t;

  state_t           state;
  logic [7:0]       cycle;
  logic [2:0]       wait_count;
  logic [3:0]       lane;          // lane under the comparators
  logic             second;        // second look at every lane of a phase
  logic             agree;
  logic [1:0]       phase_value;
  logic [3:0]       phase_pass;
  logic [11:0]      phase_delay;
  logic [LANES-1:0] exhausted;     // tried every slip
  logic [LANES-1:0] seen;          // matched once at this slip or phase
  logic [3*LANES-1:0] delay;

  // Expected words of the training burst as PRBS7 states: history[k] starts word (cycle - base_latency - k)
  logic [6:0]       generator;
  logic [6:0]       history [7];
  logic [6:0]       history_valid;

  logic advance;

  assign advance = state != A_START && train_read && 8'(base_latency) <= cycle + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator     <= 7'h7F;
      history_valid <= '0;
    end else if (state == A_START) begin
      generator     <= 7'h7F;
      history_valid <= '0;
    end else if (advance) begin
      generator     <= prbs_next(generator);
      history_valid <= {history_valid[5:0], 1'b1};
    end
  end

  // The history needs no reset, because a state counts only once its valid bit is set
  always_ff @(posedge clk)
    if (advance) begin
      history[0] <= generator;
      for (int k = 1; k < 7; k++) history[k] <= history[k - 1];
    end

  // Compare one lane's word with the expected words. Its first seven bits are a PRBS7 state, which
  // must be one of the history, and its other nine bits must follow from them.
  logic [15:0] lane_word;
  logic [6:0]  lane_state;
  logic        follows;
  logic        match;
  logic [2:0]  match_delay;

  // Select the lane as an AND-OR, cheaper than a shifter on the packed vectors
  logic [LANES-1:0] under_test;
  logic [2:0]       lane_delay;
  logic [3:0]       lane_slip;

  always_comb begin
    lane_word  = '0;
    lane_delay = '0;
    lane_slip  = '0;
    for (int i = 0; i < LANES; i++) begin
      under_test[i] = lane == 4'(i);
      if (under_test[i]) begin
        lane_word  = lane_word | word[16*i +: 16];
        lane_delay = lane_delay | delay[3*i +: 3];
        lane_slip  = lane_slip | slips[4*i +: 4];
      end
    end
  end

  always_comb begin
    for (int b = 0; b < 7; b++)
      lane_state[6 - b] = lane_word[b];
    follows = 1'b1;
    for (int b = 7; b < 16; b++)
      if (lane_word[b] != (lane_word[b - 7] ^ lane_word[b - 6])) follows = 1'b0;
    match       = 1'b0;
    match_delay = '0;
    for (int k = 6; k >= 0; k--)
      if (history_valid[k] && lane_state == history[k]) begin
        match       = follows;
        match_delay = 3'(k);
      end
  end

  logic       again;           // matched at the latency of the first look
  logic [2:0] phase_step;
  logic [1:0] best_phase;

  assign again      = match && seen[lane] && match_delay == lane_delay;
  assign checking   = state == A_SLIP || state == A_PHASE_CHECK;
  for (genvar p = 0; p < 3; p++) begin : steps
    assign phase_step[p] = phase_delay[3*(p+1) +: 3] != phase_delay[3*p +: 3];
  end
  assign best_phase = pick_phase(phase_pass, phase_step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= A_IDLE;
      train_read  <= 1'b0;
      cycle       <= '0;
      wait_count  <= '0;
      lane        <= '0;
      second      <= 1'b0;
      agree       <= 1'b0;
      phase_value <= '0;
      phase_pass  <= '0;
      phase_delay <= '0;
      slips       <= '0;
      phase       <= '0;
      aligned     <= '0;
      exhausted   <= '0;
      seen        <= '0;
      delay       <= '0;
      done        <= 1'b0;
      phase_found <= 1'b0;
      latency     <= '0;
    end else begin
      done  <= 1'b0;
      cycle <= (cycle == 8'hFF) ? cycle : cycle + 8'd1;
      if (abort) begin
        state      <= A_IDLE;
        train_read <= 1'b0;
      end else begin
        case (state)
          A_IDLE: begin
            if (start) begin
              state   <= A_START;
              slips   <= '0;
              phase   <= 2'd0;
            end
          end

          A_START: begin
            state      <= A_FILL;
            train_read <= 1'b1;
            cycle      <= '0;
            aligned    <= '0;
            exhausted  <= '0;
            seen       <= '0;
            lane       <= '0;
          end

          // Wait for the burst to fill the history
          A_FILL: begin
            if (cycle >= 8'(base_latency) + 8'd8) state <= A_SLIP;
          end

          // Each lane in turn: a slip passes when the lane's word matches twice at one latency, a
          // visit apart, so a new slip has reached the word register before the next look
          A_SLIP: begin
            if (word_valid) begin
              lane <= (lane == 4'(LANES - 1)) ? 4'd0 : lane + 4'd1;
              for (int i = 0; i < LANES; i++)
                if (under_test[i] && !aligned[i] && !exhausted[i]) begin
                  if (again) begin
                    aligned[i] <= 1'b1;
                  end else if (match && !seen[i]) begin
                    seen[i]         <= 1'b1;
                    delay[3*i +: 3] <= match_delay;
                  end else begin
                    seen[i] <= 1'b0;
                    if (lane_slip == 4'd15) exhausted[i] <= 1'b1;
                    else                    slips[4*i +: 4] <= lane_slip + 4'd1;
                  end
                end
            end
            if (&(aligned | exhausted)) begin
              state       <= A_PHASE_SET;
              phase_value <= 2'd0;
              wait_count  <= '0;
            end
          end

          A_PHASE_SET: begin
            phase      <= phase_value;
            wait_count <= wait_count + 3'd1;
            if (wait_count >= 3'd5) begin
              state  <= A_PHASE_CHECK;
              lane   <= '0;
              second <= 1'b0;
              agree  <= 1'b1;
            end
          end

          // Two looks at every lane; the phase passes when all find their word at lane 0's latency
          A_PHASE_CHECK: begin
            if (word_valid) begin
              lane <= (lane == 4'(LANES - 1)) ? 4'd0 : lane + 4'd1;
              if (!second) begin
                for (int i = 0; i < LANES; i++)
                  if (under_test[i]) begin
                    seen[i]         <= match;
                    delay[3*i +: 3] <= match_delay;
                  end
              end else if (!again || match_delay != delay[2:0]) begin
                agree <= 1'b0;
              end
              if (lane == 4'(LANES - 1)) begin
                second <= 1'b1;
                if (second) begin
                  phase_pass[phase_value]         <= agree && again && match_delay == delay[2:0];
                  phase_delay[3*phase_value +: 3] <= delay[2:0];
                  wait_count                      <= '0;
                  if (phase_value == 2'd3) begin
                    state <= A_FINISH;
                  end else begin
                    state       <= A_PHASE_SET;
                    phase_value <= phase_value + 2'd1;
                  end
                end
              end
            end
          end

          A_FINISH: begin
            state       <= A_IDLE;
            train_read  <= 1'b0;
            phase       <= best_phase;
            latency     <= base_latency + 4'(phase_delay[3*best_phase +: 3]);
            phase_found <= phase_pass != 4'd0;
            done        <= 1'b1;
          end

          default: state <= A_IDLE;
        endcase
      end
    end
  end

endmodule
