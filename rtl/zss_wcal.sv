// ZQ calibration and duty trim of the byte

module zss_wcal #(
  parameter int WINDOW       = 16,   // synchronised samples a decision
  parameter int FINE_WINDOW  = 64,   // samples of the comparator trim's last steps
  parameter int ZQ_SETTLE    = 4,    // word clocks a ZQ code settles before its count
  parameter int DUTY_SETTLE  = 64    // word clocks a duty code settles through the detector's filter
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
  output logic       dcdet_swap,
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

  typedef enum logic [2:0] {
    IDLE, ZQ_TRIM, ZQ_UP, ZQ_DOWN, ZQ_END, DUTY_STRAIGHT, DUTY_SWAPPED, DUTY_END
  } mode_t;

  localparam logic [6:0] ZQ_LAST    = 7'(ZQ_SETTLE + WINDOW - 1);
  localparam logic [6:0] FINE_LAST  = 7'(ZQ_SETTLE + FINE_WINDOW - 1);
  localparam logic [6:0] DUTY_LAST  = 7'(DUTY_SETTLE + WINDOW - 1);

  mode_t      mode;
  logic [1:0] zq_sync, duty_sync;
  logic [6:0] count;
  logic [7:0] ones;
  logic [3:0] step;
  logic       coarse;
  logic       failed;
  logic       sign;
  logic [5:0] magnitude;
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

  assign zq_busy    = mode == ZQ_TRIM || mode == ZQ_UP || mode == ZQ_DOWN || mode == ZQ_END;
  assign duty_busy  = mode == DUTY_STRAIGHT || mode == DUTY_SWAPPED || mode == DUTY_END;
  assign zq_done    = mode == ZQ_END;
  assign duty_done  = mode == DUTY_END;
  assign zq_fail    = failed;
  assign zq_en      = mode == ZQ_TRIM || mode == ZQ_UP || mode == ZQ_DOWN;
  assign zq_cal     = mode == ZQ_TRIM;
  assign zq_sel     = mode == ZQ_DOWN;
  assign zq_trim    = {sign, magnitude};
  assign dcdet_en   = mode == DUTY_STRAIGHT || mode == DUTY_SWAPPED;
  assign dcdet_swap = mode == DUTY_SWAPPED;

  // Count a window of samples after the settling clocks; the majority decides
  logic       sample, counted, fine, decide, decision;
  logic [7:0] ones_next, half;

  assign sample    = duty_busy ? duty_sync[1] : zq_sync[1];
  assign fine      = mode == ZQ_TRIM && step >= 4'd5;
  assign counted   = count >= (duty_busy ? 7'(DUTY_SETTLE) : 7'(ZQ_SETTLE));
  assign decide    = count == (duty_busy ? DUTY_LAST : fine ? FINE_LAST : ZQ_LAST);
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

  // Comparator trim by successive approximation, sign first. A decision of 1 means a positive
  // offset, so the trim is set negative. A wrong majority near the trip point leaves the result a
  // step off, so the code above the result and then the result are counted into one sum of ones,
  // and the code whose count lies nearer half is kept. The two counts lie on either side of half,
  // so with a negative trim a sum above the window keeps the code above, and with a positive trim
  // a sum below it.
  logic [5:0] trim_bit, trim_kept;

  assign trim_bit  = 6'b100000 >> (step - 4'd1);
  assign trim_kept = (decision == sign) ? magnitude : magnitude & ~trim_bit;

  // Duty search of the lowest code whose decision matches the pass's target. index counts the codes
  // from -15 that do not match yet, so 0 and 31 mean that the decision never changed.
  logic [4:0] candidate, duty_bit;
  logic       duty_match;

  assign duty_bit   = 5'b10000 >> step;
  assign candidate  = index | duty_bit;
  assign duty_match = decision == (mode == DUTY_SWAPPED);

  // The code tried is candidate - 16
  assign duty_test = candidate[4] ? {1'b0, candidate[3:0]} : {1'b1, 4'(-candidate[3:0])};

  // Keep the mean of the two codes, floor((straight + swapped) / 2)
  logic [5:0] index_sum;
  logic [4:0] middle;

  assign index_sum   = 6'(straight_index) + 6'(swapped_index);
  assign middle      = index_sum[5:1];
  assign duty_result = (middle >= 5'd15) ? {1'b0, 4'(middle + 5'd1)} : {1'b1, ~middle[3:0]};
  assign duty_fail   = straight_index == 5'd0 || straight_index == 5'd31 ||
                       swapped_index == 5'd0 || swapped_index == 5'd31;

  assign duty_straight = 6'(straight_index) - 6'd15;
  assign duty_swapped  = 6'(swapped_index) - 6'd15;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= IDLE;
      count          <= '0;
      ones           <= '0;
      step           <= '0;
      coarse         <= 1'b0;
      failed         <= 1'b0;
      sign           <= 1'b0;
      magnitude      <= '0;
      zq_up          <= '0;
      zq_down        <= '0;
      index          <= '0;
      straight_index <= '0;
      swapped_index  <= '0;
    end else if (mode == IDLE) begin
      count <= '0;
      ones  <= '0;
      step  <= '0;
      if (start_zq) begin
        mode      <= ZQ_TRIM;
        failed    <= 1'b0;
        sign      <= 1'b0;
        magnitude <= '0;
      end else if (start_duty) begin
        mode  <= DUTY_STRAIGHT;
        index <= '0;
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
        ZQ_TRIM: begin
          step <= step + 4'd1;
          case (step)
            4'd0: begin
              sign      <= decision;
              magnitude <= 6'b100000;
            end

            // Fail when the decision kept its sign even at full scale, else count one code above
            4'd6: begin
              magnitude <= trim_kept + 6'd1;
              failed    <= decision == sign && &magnitude;
              if (decision == sign && &magnitude) begin
                magnitude <= trim_kept;
                mode      <= ZQ_END;
              end
            end

            // Counted one above the result; the count goes on at the result
            4'd7: begin
              ones      <= ones_next;
              magnitude <= magnitude - 6'd1;
            end

            // Counted at the result
            4'd8: begin
              if (sign ? ones_next > 8'(FINE_WINDOW) : ones_next < 8'(FINE_WINDOW))
                magnitude <= magnitude + 6'd1;
              mode   <= ZQ_UP;
              zq_up  <= '0;
              coarse <= 1'b1;
            end

            default: magnitude <= trim_kept | (trim_bit >> 1);
          endcase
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

        default: begin
          step <= step + 4'd1;
          if (!duty_match)
            index <= candidate;
          if (step == 4'd4) begin
            step  <= '0;
            index <= '0;
            if (mode == DUTY_STRAIGHT) begin
              straight_index <= duty_match ? index : candidate;
              mode           <= DUTY_SWAPPED;
            end else begin
              swapped_index <= duty_match ? index : candidate;
              mode          <= DUTY_END;
            end
          end
        end
      endcase
    end
  end

endmodule
