module gain_calibration (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cancel,
  input  logic               start_estimate,
  input  logic               start_gain,
  input  logic               start_residual,
  input  logic               start_retrack,
  input  logic               start_rescale,
  input  logic [7:0]         kdco_count,
  input  logic [15:0]        step,
  input  logic [15:0]        step_new,
  input  logic [15:0]        gain_estimate,
  input  logic [11:0]        target,
  input  logic [4:0]         lap,
  input  logic [3:0]         band,
  input  logic [23:0]        fine_average,
  input  logic signed [16:0] fine_code,
  input  logic [6:0]         code,
  input  logic               saturated,
  output logic               busy,
  output logic               done,
  output logic               fail,
  output logic               hold,
  output logic signed [7:0]  offset,
  output logic               direct,
  output logic [3:0]         direct_band,
  output logic [7:0]         direct_code,
  output logic               recentre,
  output logic [15:0]        gain,
  output logic signed [15:0] frozen_offset,
  output logic signed [13:0] residual,
  output logic               residual_valid
);
  localparam logic [2:0]  GAIN_PAIRS       = 3'd4;
  localparam int          PAIR_SLOT        = 44;
  localparam logic signed [16:0] RESIDUAL_SPAN = 17'sd8191;
  localparam int          RECENTRE_PERIODS = 32;
  localparam int          RETRACK_PERIODS  = 16;
  localparam logic [4:0]  RETRACK_GROUPS   = 5'd8;
  localparam logic [15:0] GAIN_MIN         = 16'd819;
  localparam logic [15:0] GAIN_MAX         = 16'd32767;

  typedef enum logic [3:0] {
    IDLE, ESTIMATE, RESCALE, STEP_SIZE, GAIN_RUN, GAIN_DIVIDE, OFFSET_DIVIDE, PLAN, GROUP,
    RESIDUAL_DIVIDE, FINISH
  } state_t;

  state_t state;
  logic [8:0] timer;

  // one divider for the step size, G, the frozen offset and the residual
  logic        divide_start, divider_done, divider_exact, divider_zero, divider_busy;
  logic [43:0] dividend, quotient;
  logic [30:0] divisor;

  // the divisor is used live: after a cancel a division runs on, its divisor changing with the
  // state, and a start that follows can take its done
  serial_divider #(.DIVIDEND_BITS(44), .DIVISOR_BITS(31), .HOLD_DIVISOR(1'b0)) divider (
    .clk, .rst_n, .start(divide_start), .dividend, .divisor,
    .busy(divider_busy), .done(divider_done), .quotient, .exact(divider_exact),
    .by_zero(divider_zero));

  // G, differentially [R7]: with the loop open and the code held, -s for 9 periods then +s
  // for 9, four times; each segment's slope is a least-squares fit over 8 of its conversions
  // (weights 2k - 7), so per pair S1 - S2 = 168 G s and S1 + S2 = -168 G d, d being the held
  // code's offset from the one the DCO needs. The divider edge that a conversion times comes
  // up to a period before or after REF, so a conversion is used only with its segment's code
  // on both sides of its edge. -s comes first because the code has more room above the target
  // than below it. Between pairs the loop closes on its proportional term alone for 25
  // periods: the phase comes back, and the held code, with its offset, stays for the next pair.
  logic [5:0]         step_size;
  logic [7:0]         room, limit;
  logic [4:0]         place;
  logic [2:0]         pair;
  logic signed [4:0]  weight;
  logic signed [15:0] first, second;
  logic               pair_valid;
  logic signed [19:0] slope_difference, slope_sum;
  logic [2:0]         pairs_valid;

  assign limit  = 8'(lap) * 8'd7 - 8'd1 > 8'd127 ? 8'd127 : 8'(lap) * 8'd7 - 8'd1;
  assign room   = limit > 8'(target[11:4]) + 8'd4 ? limit - 8'(target[11:4]) : 8'd4;

  // the loop opens on the first period of a slot, so the pattern's periods are the slot's 1 to
  // 18, and the conversions of the first segment are read 4 to 11 periods into it, those of
  // the second 13 to 20
  logic second_segment, first_read, second_read;

  assign place          = 5'(timer - 9'd4);
  assign second_segment = timer > 9'd9;
  assign first_read     = timer >= 9'd4 && timer <= 9'd11;
  assign second_read    = timer >= 9'd13 && timer <= 9'd20;
  assign weight         = signed'({1'b0, first_read ? place[2:0] : 3'(place - 5'd9), 1'b0}) - 5'sd7;

  // the residual at the MSB switch: a block is a code y, n pairs of a test code beside the
  // switch (128 in A blocks, 127 in B) and y, and the test code again, y placed so that a pair's
  // mean current is the needed one; each pair end's conversion has y before its edge and a test
  // code after it. A block's slope is a least-squares fit over its n + 1 pair ends (weights
  // k - n/2), and the loop closes on its proportional term between blocks. A B B A blocks cancel
  // a linear drift, and the sum over a group is n (n + 1) (n + 2) / 6 times -G (1 + r). A first
  // group of two pairs a block finds r roughly, so that y allows for it in the groups that
  // measure it: a residual of tens of LSB would otherwise walk a long block's phase out of range.
  logic signed [16:0] needed, needed_held, doubled;
  logic               coarse, tracking;
  logic signed [13:0] coarse_residual;
  logic signed [15:0] offset_value;
  logic signed [9:0]  compensation;
  logic [3:0]         compensation_band;
  logic [7:0]         compensation_code;
  logic               representable;
  logic [2:0]         pairs_log;
  logic [8:0]         block_periods;
  logic [4:0]         groups, groups_valid, groups_wanted;
  logic [2:0]         pairs_by_gain, pairs_by_residual;
  logic [13:0]        residual_size;
  logic [29:0]        drift_size;
  logic [1:0]         block;
  logic               pair_end, group_valid;
  logic [5:0]         pair_place, half_block;
  logic signed [6:0]  weight_pair;
  logic signed [21:0] group_sum, residual_sum;

  // the code the dco needs, from the held integrator less the offset that G found; the loop
  // moves about it after it closes again, so the value at the end of G is the one kept
  assign needed       = signed'({1'b0, fine_average[23:8]}) - 17'(offset_value);
  // y is placed by current: the needed code's current counts the residual above the switch, y's
  // current is twice that less the test codes' mean, 127.5 + r / 2, and y's code takes the
  // residual off again above the switch; a current that falls in the gap of a positive
  // residual takes the nearer of 127 and 128
  logic signed [16:0] needed_current;
  logic signed [9:0]  y_current, y_above, residual_whole;

  assign needed_current = needed_held + (needed_held >= 17'sd32768 ? 17'(coarse_residual) : 17'sd0);
  assign doubled        = (needed_current <<< 1) - 17'sd32512 - 17'(coarse_residual >>> 1);
  assign y_current      = 10'(doubled >>> 8);
  assign residual_whole = 10'((coarse_residual + 14'sd128) >>> 8);
  assign y_above        = y_current - residual_whole;
  assign compensation   = y_current < 10'sd128 ? y_current
                        : y_above >= 10'sd128 ? y_above
                        : (y_current - 10'sd128) * 2 < residual_whole ? 10'sd127 : 10'sd128;

  // y below the band's codes is taken from the band under it, above them from the one over it
  logic               below, over;
  logic [7:0]         shifted;

  assign below             = compensation < 0;
  assign over              = compensation > 10'sd255;
  assign shifted           = below ? 8'(compensation + 10'sd128)
                           : over ? 8'(compensation - 10'sd128) : 8'(compensation);
  assign compensation_code = shifted;
  assign compensation_band = below ? band - 1'b1 : over ? band + 1'b1 : band;
  assign representable     = below ? band != 4'd0 : over ? band < 4'd9 : 1'b1;

  // pairs a block: a block's phase moves by about n G (1 + r) / 2 codes, kept within 20 codes
  // of the target, and with y whole, by up to n G / 2 more; shorter blocks take more groups, so
  // the residual keeps its precision
  assign residual_size     = 14'(coarse_residual < 0 ? -coarse_residual : coarse_residual);
  assign drift_size        = 30'(gain) * (30'd256 + 30'(residual_size));
  assign pairs_by_gain     = gain < 16'd3441 ? 3'd5 : gain < 16'd6881 ? 3'd4 : gain < 16'd13763 ? 3'd3 : 3'd2;
  assign pairs_by_residual = drift_size <= 30'd5242880 ? 3'd5 : drift_size <= 30'd10485760 ? 3'd4
                           : drift_size <= 30'd20971520 ? 3'd3 : drift_size <= 30'd41943040 ? 3'd2 : 3'd1;
  assign groups_wanted     = tracking ? RETRACK_GROUPS : pairs_log >= 3'd4 ? 5'd2 : pairs_log == 3'd3 ? 5'd4 : pairs_log == 3'd2 ? 5'd8 : 5'd16;

  assign block_periods = 9'd2 << pairs_log;
  assign half_block    = 6'd1 << (pairs_log - 3'd1);
  assign pair_end      = timer >= 9'd3 && timer[0] && timer <= block_periods + 9'd3;
  assign pair_place    = 6'((timer - 9'd3) >> 1);
  assign weight_pair   = block == 2'd0 || block == 2'd3
                       ? signed'({1'b0, pair_place}) - signed'({1'b0, half_block})
                       : signed'({1'b0, half_block}) - signed'({1'b0, pair_place});

  // the sums take w c for the late code c, w and the sum early: w's radix-4 digits pick 0, c
  // or 2c a row, a negative digit's row inverted and its one added to the sum; the sum's low
  // bits and the rows are carry-save added, and the carry out of that short add picks the sum's
  // high part less one, as it is or plus one (|w c| < 8192)
  localparam int LOW = 13;

  function automatic logic digit_negative(input logic [2:0] bits);
    return bits[2] && !(bits[1] && bits[0]);
  endfunction

  function automatic logic [LOW+1:0] digit_row(input logic [2:0] bits, input logic [6:0] c, input int shift);
    logic [LOW+1:0] magnitude;
    magnitude = bits[1] ^ bits[0] ? (LOW + 2)'(c)
              : bits == 3'b011 || bits == 3'b100 ? (LOW + 2)'({c, 1'b0}) : '0;
    return (magnitude << shift) ^ {(LOW + 2){digit_negative(bits)}};
  endfunction

  // wide: w has 8 bits, four digits; else w is within -8 to 7, two digits
  function automatic logic [21:0] weighted_add(input logic [21:0] x, input logic [7:0] w,
                                               input logic [6:0] c, input logic wide);
    logic [LOW+1:0] r0, r1, r2, r3, low, s, k, s2, k2, t;
    logic [21:0]    adjusted;
    logic [21-LOW:0] high;
    logic [2:0]     negatives;
    r0 = digit_row({w[1:0], 1'b0}, c, 0);
    r1 = digit_row(w[3:1], c, 2);
    r2 = digit_row(w[5:3], c, 4);
    r3 = digit_row(w[7:5], c, 6);
    negatives = 3'(digit_negative({w[1:0], 1'b0})) + 3'(digit_negative(w[3:1]))
              + (wide ? 3'(digit_negative(w[5:3])) + 3'(digit_negative(w[7:5])) : 3'd0);
    adjusted  = x + 22'(negatives);
    low = (LOW + 2)'(adjusted[LOW-1:0]);
    s   = low ^ r0 ^ r1;
    k   = (low & r0 | low & r1 | r0 & r1) << 1;
    if (wide) begin
      s2 = s ^ k ^ r2;
      k2 = (s & k | s & r2 | k & r2) << 1;
      s  = s2 ^ k2 ^ r3;
      k  = (s2 & k2 | s2 & r3 | k2 & r3) << 1;
    end
    t    = s + k;
    high = adjusted[21:LOW];
    if (t[LOW+1])  high = high - 1'b1;
    else if (t[LOW]) high = high + 1'b1;
    return {high, t[LOW-1:0]};
  endfunction

  logic [7:0]         weight_run;
  logic signed [15:0] first_next, second_next;
  logic signed [19:0] slope_difference_next, slope_sum_next;
  logic signed [21:0] group_sum_next;

  // the weight is 2k - 7, and 7 at the pair's last conversion (timer 20)
  assign weight_run            = 8'(signed'(weight[3:0]));
  assign first_next            = 16'(weighted_add(timer == 9'd4 ? 22'd0 : 22'(first), weight_run, code, 1'b0));
  assign second_next           = 16'(weighted_add(22'(second), weight_run, code, 1'b0));
  assign slope_difference_next = 20'(weighted_add(22'(slope_difference + 20'(first) - 20'(second)), -8'sd7, code, 1'b0));
  assign slope_sum_next        = 20'(weighted_add(22'(slope_sum + 20'(first) + 20'(second)), 8'sd7, code, 1'b0));
  assign group_sum_next        = weighted_add(group_sum, 8'(weight_pair), code, 1'b1);

  // divisions
  logic [9:0]  sum_magnitude;
  logic [21:0] residual_magnitude;
  logic [12:0] block_weight;

  assign sum_magnitude      = 10'(slope_sum < 0 ? -slope_sum : slope_sum);
  assign residual_magnitude = 22'(residual_sum < 0 ? -residual_sum : residual_sum);
  assign block_weight       = pairs_log == 3'd5 ? 13'd5984 : pairs_log == 3'd4 ? 13'd816
                            : pairs_log == 3'd3 ? 13'd120 : pairs_log == 3'd2 ? 13'd20 : 13'd4;

  // G from the calibration: G = T_ref K_DCO / (f_out step) = (n192 - n64) 10 ns / (32768 step),
  // in Q2.14 (n192 - n64) 1280000 / step(Q8.8); and G rescaled as the step moves, G step / step_new
  always_comb
    case (state)
      ESTIMATE: begin
        dividend = 44'(kdco_count) * 44'd1280000;
        divisor  = 31'(step);
      end
      RESCALE: begin
        dividend = 44'(gain_estimate) * 44'(step);
        divisor  = 31'(step_new);
      end
      STEP_SIZE: begin
        dividend = 44'(room) << 14;
        divisor  = 31'(gain_estimate) * 31'd10;
      end
      GAIN_DIVIDE: begin
        dividend = 44'(slope_difference) << 14;
        divisor  = 31'(step_size) * 31'(pairs_valid) * 31'd168;
      end
      OFFSET_DIVIDE: begin
        dividend = 44'({sum_magnitude, 22'b0});
        divisor  = 31'(gain) * 31'(pairs_valid) * 31'd168;
      end
      default: begin
        dividend = 44'(residual_magnitude) << 22;
        divisor  = 31'(gain) * 31'(groups_valid) * 31'(block_weight);
      end
    endcase

  logic signed [16:0] one_plus_residual;
  logic signed [16:0] residual_value;
  logic [15:0]        offset_magnitude;

  assign one_plus_residual = quotient > 44'hFFFF ? 17'sh0FFFF : signed'({1'b0, quotient[15:0]});
  assign residual_value    = (residual_sum < 0 ? one_plus_residual : -one_plus_residual) - 17'sd256;
  assign offset_magnitude  = quotient > 44'h7FFF ? 16'h7FFF : quotient[15:0];
  assign offset_value      = slope_sum < 0 ? signed'(offset_magnitude) : -signed'(offset_magnitude);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      busy             <= 1'b0;
      done             <= 1'b0;
      fail             <= 1'b0;
      divide_start     <= 1'b0;
      step_size        <= 6'd1;
      pair             <= '0;
      first            <= '0;
      second           <= '0;
      pair_valid       <= 1'b0;
      slope_difference <= '0;
      slope_sum        <= '0;
      pairs_valid      <= '0;
      pairs_log        <= 3'd4;
      groups           <= '0;
      block            <= '0;
      groups_valid     <= '0;
      group_sum        <= '0;
      group_valid      <= 1'b0;
      residual_sum     <= '0;
      gain             <= '0;
      frozen_offset    <= '0;
      needed_held      <= '0;
      coarse           <= 1'b0;
      tracking         <= 1'b0;
      coarse_residual  <= '0;
      residual         <= '0;
      residual_valid   <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      timer        <= timer + 1'b1;
      if (cancel) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else case (state)
        IDLE:
          if (start_estimate || start_rescale) begin
            if (start_estimate) state <= ESTIMATE;
            else                state <= RESCALE;
            busy         <= 1'b1;
            fail         <= 1'b0;
            divide_start <= 1'b1;
          end else if (start_gain) begin
            state        <= STEP_SIZE;
            busy         <= 1'b1;
            fail         <= 1'b0;
            divide_start <= 1'b1;
          end else if (start_residual || start_retrack) begin
            state           <= PLAN;
            busy            <= 1'b1;
            residual_valid  <= 1'b0;
            coarse          <= 1'b1;
            tracking        <= start_retrack;
            coarse_residual <= '0;
          end
        ESTIMATE, RESCALE:
          if (divider_done) begin
            state <= FINISH;
            gain  <= quotient > 44'hFFFF ? 16'hFFFF : quotient[15:0];
            fail  <= divider_zero || quotient < 44'(GAIN_MIN) || quotient > 44'(GAIN_MAX);
          end
        STEP_SIZE:
          if (divider_done) begin
            state            <= GAIN_RUN;
            timer            <= '0;
            step_size        <= quotient == 0 ? 6'd1 : quotient > 44'd63 ? 6'd63 : quotient[5:0];
            pair             <= '0;
            slope_difference <= '0;
            slope_sum        <= '0;
            pairs_valid      <= '0;
          end
        GAIN_RUN: begin
          if (timer == 9'd4) begin
            first      <= first_next;
            second     <= '0;
            pair_valid <= !saturated;
          end else if (first_read) begin
            first      <= first_next;
            pair_valid <= pair_valid && !saturated;
          end else if (second_read && timer != 9'd20) begin
            second     <= second_next;
            pair_valid <= pair_valid && !saturated;
          end else if (timer == 9'd20 && pair_valid && !saturated) begin
            slope_difference <= slope_difference_next;
            slope_sum        <= slope_sum_next;
            pairs_valid      <= pairs_valid + 1'b1;
          end
          if (timer == 9'(PAIR_SLOT - 1)) begin
            timer <= '0;
            pair  <= pair + 1'b1;
            if (pair == GAIN_PAIRS - 1'b1) begin
              if (pairs_valid == 0) begin
                state <= FINISH;
                fail  <= 1'b1;
              end else begin
                state        <= GAIN_DIVIDE;
                divide_start <= 1'b1;
              end
            end
          end
        end
        GAIN_DIVIDE:
          if (divider_done) begin
            if (slope_difference <= 0 || divider_zero || quotient < 44'(GAIN_MIN)
                || quotient > 44'(GAIN_MAX) || quotient > 44'(gain_estimate) << 1
                || quotient < 44'(gain_estimate >> 1)) begin
              state <= FINISH;
              fail  <= 1'b1;
            end else begin
              state        <= OFFSET_DIVIDE;
              gain         <= quotient[15:0];
              divide_start <= 1'b1;
            end
          end
        OFFSET_DIVIDE:
          if (divider_done) begin
            state         <= FINISH;
            frozen_offset <= offset_value;
            needed_held   <= needed;
          end
        PLAN: begin
          timer        <= '0;
          block        <= '0;
          groups       <= '0;
          groups_valid <= '0;
          residual_sum <= '0;
          group_sum    <= '0;
          group_valid  <= 1'b1;
          // in lock the needed code is the loop's own value, taken afresh for each group, so a
          // drift within a group stays linear
          if (tracking) needed_held <= fine_code;
          pairs_log    <= coarse || tracking ? 3'd1 : pairs_by_gain < pairs_by_residual ? pairs_by_gain : pairs_by_residual;
          if (representable) state <= GROUP;
          else               state <= FINISH;
        end
        GROUP: begin
          if (pair_end) begin
            group_sum   <= group_sum_next;
            group_valid <= group_valid && !saturated;
          end
          if (timer == block_periods + (tracking ? 9'(RETRACK_PERIODS) : 9'(RECENTRE_PERIODS)) - 9'd1) begin
            timer <= '0;
            block <= block + 1'b1;
            if (block == 2'd3) begin
              if (tracking) needed_held <= fine_code;
              groups      <= groups + 1'b1;
              group_sum   <= '0;
              group_valid <= 1'b1;
              if (group_valid) begin
                residual_sum <= residual_sum + group_sum;
                groups_valid <= groups_valid + 1'b1;
              end
              if (coarse || groups == groups_wanted - 1'b1) begin
                state        <= RESIDUAL_DIVIDE;
                divide_start <= 1'b1;
              end
            end
          end
        end
        RESIDUAL_DIVIDE:
          if (divider_done || groups_valid == 0) begin
            coarse <= 1'b0;
            if (coarse) begin
              state <= PLAN;
              if (groups_valid != 0)
                coarse_residual <= 14'(residual_value > RESIDUAL_SPAN ? RESIDUAL_SPAN
                                     : residual_value < -RESIDUAL_SPAN ? -RESIDUAL_SPAN : residual_value);
            end else begin
              state <= FINISH;
              if (groups_valid != 0 && residual_value <= RESIDUAL_SPAN && residual_value >= -RESIDUAL_SPAN) begin
                residual       <= 14'(residual_value);
                residual_valid <= 1'b1;
              end
            end
          end
        default: begin
          state <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
        end
      endcase
    end

  // codes to the loop: offsets while G is measured, direct codes in the residual's blocks, the
  // loop closed on its proportional term between them
  logic       test_period;
  logic [1:0] dither;

  assign test_period = timer[0];
  assign dither      = 2'(block == 2'd3 ? groups + 1'b1 : groups);

  always_comb begin
    hold     = state == GAIN_RUN && timer < 9'd19;
    offset   = 8'sd0;
    direct   = 1'b0;
    recentre = (state == GAIN_RUN && timer >= 9'd19) || state == GAIN_DIVIDE || state == OFFSET_DIVIDE;
    direct_band = band;
    direct_code = 8'd128;
    if (hold && timer != 9'd0) offset = second_segment ? 8'(step_size) : -8'(step_size);
    // a block is y, then n pairs of a test code and y, then a test code again: every pair end's
    // conversion has y before its REF edge and a test code after it, wherever its divider edge
    // falls
    if (state == GROUP) begin
      if (timer <= block_periods + 9'd1) begin
        direct = 1'b1;
        if (!test_period) begin
          direct_band = compensation_band;
          direct_code = compensation_code;
        end else
          direct_code = block == 2'd0 || block == 2'd3 ? 8'd128 : 8'd127;
      end else begin
        // the loop comes back with a step of 0 to 3 LSB held in, so each group starts its blocks
        // at another fraction of a code and the codes' rounding does not repeat; in lock no step
        // is held in, since it would move the locked phase
        recentre = 1'b1;
        offset   = tracking ? 8'sd0 : 8'(dither);
      end
    end
  end

  logic unused;
  assign unused = divider_busy | divider_exact | (|doubled[7:0]) | (|target[3:0]) | (|fine_average[7:0]);
endmodule
