// ZQ calibration and duty trim of the byte

module zss_wcal #(
  parameter int WINDOW       = 16,   // synchronised samples a decision
  parameter int FINE_WINDOW  = 64,   // samples of the comparator trim's last steps and of the duty pick
  parameter int ZQ_SETTLE    = 4,    // word clocks a ZQ code or a trim settles before its count
  parameter int DUTY_SETTLE  = 64,   // word clocks a duty code settles through the detector's filter
  parameter int START_SETTLE = 64    // word clocks after an enable, for the ZQ divider's 10 ns to settle
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_zq,
  input  logic       start_duty,

  // ZQ replicas and comparator
  input  logic       zq_cmp,
  output logic       zq_en,
  output logic       zq_cal,
  output logic       zq_sel,
  output logic [6:0] zq_up,
  output logic [6:0] zq_down,
  output logic [6:0] zq_trim,

  // duty detector
  input  logic       dcdet_q,
  output logic       dcdet_en,
  output logic       dcdet_cal,
  output logic       dcdet_swap,
  output logic [6:0] dcdet_trim,
  output logic [4:0] duty_test,      // code under test, sign and magnitude

  output logic       zq_busy,
  output logic       duty_busy,
  output logic       zq_done,        // last clock of zq_busy, zq_up and zq_down final
  output logic       zq_fail,
  output logic       duty_done,      // last clock of duty_busy
  output logic       duty_fail,
  output logic [4:0] duty_result,
  output logic [5:0] duty_straight,  // two's complement, 16 where no code decided 0
  output logic [5:0] duty_swapped
);

  typedef enum logic [3:0] {
    IDLE, ZQ_TRIM, ZQ_UP, ZQ_DOWN, ZQ_END, DUTY_TRIM, DUTY_STRAIGHT, DUTY_SWAPPED, DUTY_PICK, DUTY_END
  } mode_t;

  localparam logic [6:0] ZQ_LAST    = 7'(ZQ_SETTLE + WINDOW - 1);
  localparam logic [6:0] FINE_LAST  = 7'(ZQ_SETTLE + FINE_WINDOW - 1);
  localparam logic [6:0] DUTY_LAST  = 7'(DUTY_SETTLE + WINDOW - 1);
  localparam logic [6:0] PICK_LAST  = 7'(DUTY_SETTLE + FINE_WINDOW - 1);
  localparam logic [6:0] START_LAST = 7'(START_SETTLE + WINDOW - 1);

  mode_t      mode;
  logic [1:0] zq_sync, duty_sync;
  logic [6:0] count;
  logic [7:0] ones;
  logic [3:0] step;
  logic       coarse;
  logic       failed, duty_failed;
  logic [4:0] index, straight_index, swapped_index;

  // Synchronise both comparators
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zq_sync   <= '0;
      duty_sync <= '0;
    end else begin
      zq_sync   <= {zq_sync[0], zq_cmp};
      duty_sync <= {duty_sync[0], dcdet_q};
    end
  end

  logic trimming, searching, picking, pick_swapped;

  assign trimming   = mode == ZQ_TRIM || mode == DUTY_TRIM;
  assign searching  = mode == DUTY_STRAIGHT || mode == DUTY_SWAPPED;
  assign picking    = mode == DUTY_PICK;
  assign zq_busy    = mode == ZQ_TRIM || mode == ZQ_UP || mode == ZQ_DOWN || mode == ZQ_END;
  assign duty_busy  = mode == DUTY_TRIM || searching || picking || mode == DUTY_END;
  assign zq_done    = mode == ZQ_END;
  assign duty_done  = mode == DUTY_END;
  assign zq_fail    = failed;
  assign duty_fail  = duty_failed;
  assign zq_en      = mode == ZQ_TRIM || mode == ZQ_UP || mode == ZQ_DOWN;
  assign zq_cal     = mode == ZQ_TRIM;
  assign zq_sel     = mode == ZQ_DOWN;
  assign dcdet_en   = mode == DUTY_TRIM || searching || picking;
  assign dcdet_cal  = mode == DUTY_TRIM;
  assign dcdet_swap = mode == DUTY_SWAPPED || (picking && pick_swapped);

  // Count a window of samples after the settling clocks; the majority decides
  logic       sample, counted, fine, decide, decision;
  logic [6:0] settle, last;
  logic [7:0] ones_next, half;

  always_comb begin
    settle = 7'(ZQ_SETTLE);
    last   = ZQ_LAST;
    if (trimming && step == 4'd0) begin
      settle = 7'(START_SETTLE);
      last   = START_LAST;
    end else if (trimming && step >= 4'd5)
      last = FINE_LAST;
    else if (searching) begin
      settle = 7'(DUTY_SETTLE);
      last   = DUTY_LAST;
    end else if (picking && !pick_swapped) begin
      settle = 7'(DUTY_SETTLE);
      last   = PICK_LAST;
    end else if (picking)
      last = FINE_LAST;
  end

  assign sample    = duty_busy ? duty_sync[1] : zq_sync[1];
  assign fine      = trimming && step >= 4'd5;
  assign counted   = count >= settle;
  assign decide    = count == last;
  assign ones_next = ones + 8'(counted && sample);
  assign half      = fine ? 8'(FINE_WINDOW / 2) : 8'(WINDOW / 2);
  assign decision  = ones_next > half;

  // One-sided search of a replica code: whole legs up from 0, then eighths up from the last whole leg
  // under the first code that flipped. Code 71 without a flip saturates.
  logic       flipped;
  logic [6:0] code, code_next;
  logic       search_end, search_fail;

  assign flipped = decision == (mode == ZQ_UP);
  assign code    = (mode == ZQ_DOWN) ? zq_down : zq_up;

  always_comb begin
    code_next   = code;
    search_end  = 1'b0;
    search_fail = 1'b0;
    if (coarse && flipped && code == 7'd0)
      search_end = 1'b1;
    else if (coarse && flipped)
      code_next = code - 7'd7;
    else if (coarse)
      code_next = (code == 7'd64) ? 7'd65 : code + 7'd8;
    else if (flipped)
      search_end = 1'b1;
    else if (code == 7'd71) begin
      search_end  = 1'b1;
      search_fail = 1'b1;
    end else
      code_next = code + 7'd1;
  end

  // Comparator trim by successive approximation, sign first, on the ZQ comparator or the duty
  // detector's. A decision of 1 means a positive offset, so the trim is set negative. A wrong majority
  // near the trip point leaves the result a step off, so the code above the result and then the result
  // are counted into one sum of ones, and the code whose count lies nearer half is kept. The two counts
  // lie on either side of half, so with a negative trim a sum above the window keeps the code above,
  // and with a positive trim a sum below it.
  logic [6:0] trim, trim_next;
  logic       sign;
  logic [5:0] magnitude, trim_bit, trim_kept;
  logic       trim_end, trim_fail;

  assign trim      = (mode == DUTY_TRIM) ? dcdet_trim : zq_trim;
  assign sign      = trim[6];
  assign magnitude = trim[5:0];
  assign trim_bit  = 6'b100000 >> (step - 4'd1);
  assign trim_kept = (decision == sign) ? magnitude : magnitude & ~trim_bit;

  always_comb begin
    trim_next = {sign, trim_kept | (trim_bit >> 1)};
    trim_end  = 1'b0;
    trim_fail = 1'b0;
    case (step)
      4'd0: trim_next = {decision, 6'b100000};

      // Fail when the decision kept its sign even at full scale, else count one code above
      4'd6: begin
        trim_next = {sign, trim_kept + 6'd1};
        if (decision == sign && &magnitude) begin
          trim_next = {sign, trim_kept};
          trim_end  = 1'b1;
          trim_fail = 1'b1;
        end
      end

      // Counted one above the result; the count goes on at the result
      4'd7: trim_next = {sign, magnitude - 6'd1};

      // Counted at the result
      4'd8: begin
        trim_next = trim;
        trim_end  = 1'b1;
        if (sign ? ones_next > 8'(FINE_WINDOW) : ones_next < 8'(FINE_WINDOW))
          trim_next = {sign, magnitude + 6'd1};
      end

      default: ;
    endcase
  end

  // Duty search of the lowest code whose decision matches the pass's target. index counts the codes
  // from -15 that do not match yet, so 0 and 31 mean that the decision never changed.
  logic [4:0] candidate, duty_bit, found;
  logic       duty_match;

  assign duty_bit   = 5'b10000 >> step;
  assign candidate  = index | duty_bit;
  assign duty_match = decision == (mode == DUTY_SWAPPED);
  assign found      = duty_match ? index : candidate;

  assign duty_straight = 6'(straight_index) - 6'd15;
  assign duty_swapped  = 6'(swapped_index) - 6'd15;

  // Pick among the codes next to floor((straight + swapped) / 2), the middle code m. Each is counted
  // with the inputs straight and then swapped, and the code whose two counts of ones lie closest
  // together is kept, m on a tie. Codes are held as code + 16 (1 to 31), as the search's candidates.
  logic [5:0] index_sum;
  logic [4:0] middle, pick_code, best_code;
  logic [1:0] pick_step;
  logic [6:0] ones_straight, best_difference, difference;

  assign index_sum = 6'(straight_index) + 6'(swapped_index);
  assign middle    = index_sum[5:1] + 5'd1;

  always_comb begin
    case (pick_step)
      2'd0:    pick_code = middle;
      2'd1:    pick_code = middle - 5'd1;
      default: pick_code = (middle == 5'd31) ? middle : middle + 5'd1;
    endcase
  end

  assign difference = (ones_straight > ones_next[6:0]) ? ones_straight - ones_next[6:0]
                                                         : ones_next[6:0] - ones_straight;

  // Sign and magnitude of the code under test and of the result
  logic [4:0] test_code;

  assign test_code   = picking ? pick_code : candidate;
  assign duty_test   = test_code[4] ? {1'b0, test_code[3:0]} : {1'b1, 4'(-test_code[3:0])};
  assign duty_result = best_code[4] ? {1'b0, best_code[3:0]} : {1'b1, 4'(-best_code[3:0])};

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode            <= IDLE;
      count           <= '0;
      ones            <= '0;
      step            <= '0;
      coarse          <= 1'b0;
      failed          <= 1'b0;
      duty_failed     <= 1'b0;
      zq_trim         <= '0;
      dcdet_trim      <= '0;
      zq_up           <= '0;
      zq_down         <= '0;
      index           <= '0;
      straight_index  <= '0;
      swapped_index   <= '0;
      pick_step       <= '0;
      pick_swapped    <= 1'b0;
      ones_straight   <= '0;
      best_code       <= 5'd16;
      best_difference <= '0;
    end else if (mode == IDLE) begin
      count <= '0;
      ones  <= '0;
      step  <= '0;
      if (start_zq) begin
        mode    <= ZQ_TRIM;
        failed  <= 1'b0;
        zq_trim <= '0;
      end else if (start_duty) begin
        mode           <= DUTY_TRIM;
        duty_failed    <= 1'b0;
        dcdet_trim     <= '0;
        straight_index <= '0;
        swapped_index  <= '0;
      end
    end else if (mode == ZQ_END || mode == DUTY_END) begin
      mode <= IDLE;
    end else if (!decide) begin
      count <= count + 7'd1;
      ones  <= ones_next;
    end else begin
      count <= '0;
      ones  <= '0;
      case (mode)
        ZQ_TRIM, DUTY_TRIM: begin
          step <= step + 4'd1;
          if (mode == ZQ_TRIM) zq_trim    <= trim_next;
          else                 dcdet_trim <= trim_next;
          if (step == 4'd7)
            ones <= ones_next;
          if (trim_end) begin
            step <= '0;
            if (mode == ZQ_TRIM) begin
              failed <= trim_fail;
              if (trim_fail)
                mode <= ZQ_END;
              else begin
                mode   <= ZQ_UP;
                zq_up  <= '0;
                coarse <= 1'b1;
              end
            end else begin
              duty_failed <= trim_fail;
              index       <= '0;
              if (trim_fail) mode <= DUTY_END;
              else           mode <= DUTY_STRAIGHT;
            end
          end
        end

        ZQ_UP, ZQ_DOWN: begin
          if (mode == ZQ_UP) zq_up   <= code_next;
          else               zq_down <= code_next;
          if (!search_end)
            coarse <= coarse && !flipped && code != 7'd64;
          else if (search_fail || mode == ZQ_DOWN) begin
            failed <= search_fail;
            mode   <= ZQ_END;
          end else begin
            mode    <= ZQ_DOWN;
            zq_down <= '0;
            coarse  <= 1'b1;
          end
        end

        // Fail where the decision never changed, else go on to the pick
        DUTY_STRAIGHT, DUTY_SWAPPED: begin
          step <= step + 4'd1;
          if (!duty_match)
            index <= candidate;
          if (step == 4'd4) begin
            step  <= '0;
            index <= '0;
            if (mode == DUTY_STRAIGHT) begin
              straight_index <= found;
              mode           <= DUTY_SWAPPED;
            end else begin
              swapped_index <= found;
              pick_step     <= '0;
              pick_swapped  <= 1'b0;
              if (found == 5'd0 || found == 5'd31 || straight_index == 5'd0 || straight_index == 5'd31) begin
                duty_failed <= 1'b1;
                mode        <= DUTY_END;
              end else
                mode <= DUTY_PICK;
            end
          end
        end

        DUTY_PICK: begin
          pick_swapped <= !pick_swapped;
          if (!pick_swapped)
            ones_straight <= ones_next[6:0];
          else begin
            pick_step <= pick_step + 2'd1;
            if (pick_step == 2'd0 || difference < best_difference) begin
              best_code       <= pick_code;
              best_difference <= difference;
            end
            if (pick_step == 2'd2)
              mode <= DUTY_END;
          end
        end

        default: mode <= IDLE;
      endcase
    end
  end

endmodule
