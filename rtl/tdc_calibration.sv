module tdc_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_long,
  input  logic        start_short,
  input  logic        clear,
  input  logic        cancel,
  input  logic [12:0] cnt_s,
  input  logic [12:0] cnt_f,
  output logic        tdc_cal,
  output logic        tdc_win,
  output logic        busy,
  output logic        holding,
  output logic        done,
  output logic        valid,
  output logic [15:0] step,
  output logic [11:0] target,
  output logic [4:0]  lap,
  output logic [12:0] last_slow,
  output logic [12:0] last_fast
);
  // a long window counts 256 REF periods at once, a short one 32; eight short windows add up to
  // the same 256, so one set of constants serves both
  localparam int          RING_START    = 6;
  localparam int          COUNT_SETTLE  = 2;
  localparam int          REARM         = 4;
  localparam logic [3:0]  SHORT_WINDOWS = 4'd8;
  localparam logic [31:0] WINDOW_PS_Q8  = 32'd655360000;
  localparam logic [31:0] TARGET_Q12    = 32'd2048000;
  localparam logic [31:0] LAP_Q8        = 32'd281600;
  localparam logic [15:0] STEP_MIN      = 16'd2033;
  localparam logic [15:0] STEP_MAX      = 16'd6400;
  localparam logic [15:0] COUNT_MIN     = 16'd256;

  typedef enum logic [3:0] {
    IDLE, START, WINDOW, SETTLE, READ, REARMING, DIVIDE_SLOW, DIVIDE_FAST, DIVIDE_TARGET,
    DIVIDE_LAP, FINISH
  } state_t;

  state_t      state;
  logic        short_window;
  logic [8:0]  timer;
  logic [3:0]  windows;
  logic [15:0] sum_slow, sum_fast;
  logic [20:0] period_slow, period_fast;

  // arithmetic, one division at a time:
  // T = 256 x 10 ns / count (ps, Q.8); step = (T_slow - T_fast) / 14 (Q8.8, 1/14 as 4681/65536);
  // target = 500 ps / step (Q8.4, rounded); lap limit = ceil(1100 ps / (7 step))
  logic        divide_start, divider_done, divider_exact, divider_zero, divider_busy;
  logic [31:0] dividend, quotient;
  logic [15:0] divisor;
  logic [20:0] period_quotient, difference_ahead;
  logic [35:0] product_ahead;
  logic [15:0] step_ahead;
  logic        step_in_range;
  logic [16:0] seven_steps;
  logic [15:0] lap_divisor;

  // the step is used in FINISH alone, which only the last clock of DIVIDE_FAST leads to, and
  // that clock's quotient is the next period_fast: the difference is formed a clock ahead, and
  // FINISH checks the step's range as the difference's, off the product
  localparam logic [20:0] DIFFERENCE_MIN = 21'((32'(STEP_MIN) * 32'd65536 + 32'd4680) / 32'd4681);
  localparam logic [20:0] DIFFERENCE_MAX = 21'(((32'(STEP_MAX) + 32'd1) * 32'd65536 - 32'd1) / 32'd4681);

  assign period_quotient   = quotient > 32'h1F_FFFF ? 21'h1F_FFFF : quotient[20:0];
  assign product_ahead      = 36'(difference_ahead) * 36'd4681;
  assign step_in_range     = difference_ahead >= DIFFERENCE_MIN && difference_ahead <= DIFFERENCE_MAX;
  assign step_ahead        = product_ahead[35:16] > 20'hFFFF ? 16'hFFFF : product_ahead[31:16];
  assign seven_steps       = 17'(step) * 17'd7;
  assign lap_divisor       = seven_steps > 17'hFFFF ? 16'hFFFF : seven_steps[15:0];

  always_comb
    case (state)
      DIVIDE_SLOW:   begin dividend = WINDOW_PS_Q8;                    divisor = sum_slow; end
      DIVIDE_FAST:   begin dividend = WINDOW_PS_Q8;                    divisor = sum_fast; end
      DIVIDE_TARGET: begin dividend = TARGET_Q12 + 32'(step >> 1);     divisor = step; end
      default:       begin dividend = LAP_Q8;                          divisor = lap_divisor; end
    endcase

  serial_divider #(.DIVIDEND_BITS(32), .DIVISOR_BITS(16)) divider (
    .clk, .rst_n, .start(divide_start), .dividend, .divisor,
    .busy(divider_busy), .done(divider_done), .quotient, .exact(divider_exact),
    .by_zero(divider_zero));

  logic [4:0] lap_value;
  logic [31:0] laps;

  assign laps      = quotient + 32'(!divider_exact);
  assign lap_value = laps < 32'd5 ? 5'd5 : laps > 32'd31 ? 5'd31 : laps[4:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      short_window <= 1'b0;
      timer        <= '0;
      windows      <= '0;
      sum_slow     <= '0;
      sum_fast     <= '0;
      period_slow  <= '0;
      period_fast  <= '0;
      tdc_cal      <= 1'b0;
      tdc_win      <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      valid        <= 1'b0;
      step         <= '0;
      target       <= '0;
      lap          <= '0;
      last_slow    <= '0;
      last_fast    <= '0;
      divide_start <= 1'b0;
      difference_ahead <= '0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      difference_ahead <= period_slow - period_quotient;
      timer        <= timer + 1'b1;
      if (cancel) begin
        state    <= IDLE;
        busy     <= 1'b0;
        tdc_cal  <= 1'b0;
        tdc_win  <= 1'b0;
        windows  <= '0;
        sum_slow <= '0;
        sum_fast <= '0;
      end else case (state)
        IDLE: begin
          if (clear) begin
            windows  <= '0;
            sum_slow <= '0;
            sum_fast <= '0;
          end
          if (start_long || start_short) begin
            state        <= START;
            short_window <= start_short;
            timer        <= '0;
            tdc_cal      <= 1'b1;
            busy         <= 1'b1;
            if (start_long || clear) begin
              windows  <= '0;
              sum_slow <= '0;
              sum_fast <= '0;
            end
          end
        end
        START:
          if (timer == 9'(RING_START - 1)) begin
            state   <= WINDOW;
            timer   <= '0;
            tdc_win <= 1'b1;
          end
        WINDOW:
          if (timer == (short_window ? 9'd31 : 9'd255)) begin
            state   <= SETTLE;
            timer   <= '0;
            tdc_win <= 1'b0;
          end
        SETTLE:
          if (timer == 9'(COUNT_SETTLE - 1)) state <= READ;
        READ: begin
          state     <= REARMING;
          timer     <= '0;
          tdc_cal   <= 1'b0;
          last_slow <= cnt_s;
          last_fast <= cnt_f;
          sum_slow  <= sum_slow + 16'(cnt_s);
          sum_fast  <= sum_fast + 16'(cnt_f);
          windows   <= windows + 1'b1;
        end
        REARMING:
          if (timer == 9'(REARM - 1)) begin
            if (!short_window || windows == SHORT_WINDOWS) begin
              state        <= DIVIDE_SLOW;
              divide_start <= 1'b1;
            end else begin
              state <= IDLE;
              busy  <= 1'b0;
            end
          end
        DIVIDE_SLOW:
          if (divider_done) begin
            state        <= DIVIDE_FAST;
            period_slow  <= period_quotient;
            divide_start <= 1'b1;
          end
        DIVIDE_FAST:
          if (divider_done) begin
            state       <= FINISH;
            period_fast <= period_quotient;
          end
        FINISH: begin
          // the step is checked before it divides anything
          valid <= sum_slow >= COUNT_MIN && sum_fast >= COUNT_MIN && period_slow > period_fast
                && step_in_range;
          step  <= step_ahead;
          if (sum_slow >= COUNT_MIN && sum_fast >= COUNT_MIN && period_slow > period_fast
              && step_in_range) begin
            state        <= DIVIDE_TARGET;
            divide_start <= 1'b1;
          end else begin
            state   <= IDLE;
            busy    <= 1'b0;
            done    <= 1'b1;
            windows <= '0;
            sum_slow <= '0;
            sum_fast <= '0;
          end
        end
        DIVIDE_TARGET:
          if (divider_done) begin
            state        <= DIVIDE_LAP;
            target       <= quotient[11:0];
            divide_start <= 1'b1;
          end
        default:
          if (divider_done) begin
            state    <= IDLE;
            lap      <= lap_value;
            busy     <= 1'b0;
            done     <= 1'b1;
            windows  <= '0;
            sum_slow <= '0;
            sum_fast <= '0;
          end
      endcase
    end

  // the tdc makes no conversion from the edge that raises cal until it re-arms after cal falls
  assign holding = tdc_cal || state == REARMING;

  logic unused;
  assign unused = divider_busy | divider_zero | (|product_ahead[15:0]);
endmodule
