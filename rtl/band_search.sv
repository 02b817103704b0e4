module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,
  input  logic [1:0]  rate,
  input  logic [9:0]  div_count,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic        no_div,
  output logic [3:0]  search_band,
  output logic [7:0]  search_code,
  output logic [3:0]  band,
  output logic [23:0] start_fine,
  output logic [7:0]  kdco_count,
  output logic [15:0] kdco_khz
);
  localparam int         SETTLE_PERIODS = 8;
  localparam logic [9:0] SEARCH_TARGET  = 10'd128;
  localparam logic [9:0] FINE_TARGET    = 10'd256;
  localparam logic [7:0] MIN_DIFFERENCE = 8'd4;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, NEXT, DIVIDE, FINISH} state_t;
  typedef enum logic [1:0] {SEARCH, LOW, HIGH} step_t;

  state_t            state;
  step_t             step;
  logic [8:0]        timer;
  logic [9:0]        snapshot, periods, measured;
  logic signed [4:0] low_band, high_band;
  logic [9:0]        low_count, high_count, count_64, count_192;

  // div edges in the window just ended, modulo the counter
  assign measured = div_count - snapshot;
  assign periods  = step == SEARCH ? 10'd128 : 10'd256;

  // start code from the counts at fine 64 and 192, as a Q8.16 fine value:
  // fine = 64 + 128 (256 - n64) / (n192 - n64)
  logic signed [10:0] difference, numerator;
  logic        [9:0]  magnitude;
  logic               divide_start, divider_busy, divider_done, divider_exact, divider_zero;
  logic        [31:0] quotient;
  logic signed [33:0] fine_value;

  assign difference = signed'({1'b0, count_192}) - signed'({1'b0, count_64});
  assign numerator  = signed'({1'b0, FINE_TARGET}) - signed'({1'b0, count_64});
  assign magnitude  = 10'(numerator < 0 ? -numerator : numerator);

  serial_divider #(.DIVIDEND_BITS(32), .DIVISOR_BITS(8)) divider (
    .clk, .rst_n, .start(divide_start), .dividend({magnitude[8:0], 23'b0}), .divisor(difference[7:0]),
    .busy(divider_busy), .done(divider_done), .quotient, .exact(divider_exact),
    .by_zero(divider_zero));

  logic unused;
  assign unused = divider_busy | divider_exact;

  assign fine_value = numerator < 0 ? 34'sd4194304 - signed'({2'b0, quotient})
                                    : 34'sd4194304 + signed'({2'b0, quotient});

  // binary search for the highest band whose count at fine 128 is within the target; the band
  // chosen is the one of that pair whose count lies nearer the target, so the target sits within
  // about half a band of mid-code
  logic signed [4:0] current, low_next, high_next;
  logic        [9:0] low_count_next, high_count_next;
  logic              below, converged;
  logic        [3:0] chosen;

  assign current         = signed'({1'b0, search_band});
  assign below           = measured <= SEARCH_TARGET;
  assign low_next        = below ? current : low_band;
  assign high_next       = below ? high_band : current;
  assign low_count_next  = below ? measured : low_count;
  assign high_count_next = below ? high_count : measured;
  assign converged       = high_next - low_next <= 5'sd1;

  always_comb
    if (low_next < 0)                                                     chosen = 4'd0;
    else if (high_next > 5'sd9)                                           chosen = 4'd9;
    else if (SEARCH_TARGET - low_count_next <= high_count_next - SEARCH_TARGET) chosen = 4'(low_next);
    else                                                                  chosen = 4'(high_next);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      step         <= SEARCH;
      timer        <= '0;
      snapshot     <= '0;
      low_band     <= -5'sd1;
      high_band    <= 5'sd10;
      low_count    <= '0;
      high_count   <= '1;
      count_64     <= '0;
      count_192    <= '0;
      search_band  <= '0;
      search_code  <= 8'd128;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      no_div       <= 1'b0;
      band         <= '0;
      start_fine   <= '0;
      kdco_count   <= '0;
      divide_start <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      timer        <= timer + 1'b1;
      if (cancel) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else case (state)
        IDLE:
          if (start) begin
            state       <= SETTLE;
            step        <= SEARCH;
            timer       <= '0;
            low_band    <= -5'sd1;
            high_band   <= 5'sd10;
            low_count   <= '0;
            high_count  <= '1;
            search_band <= 4'd4;
            search_code <= 8'd128;
            busy        <= 1'b1;
            fail        <= 1'b0;
            no_div      <= 1'b0;
          end
        SETTLE:
          if (timer == 9'(SETTLE_PERIODS - 1)) begin
            state    <= COUNT;
            timer    <= '0;
            snapshot <= div_count;
          end
        // the snapshot holds the count of the edge before COUNT, so the window closes one
        // edge early to span exactly its periods
        COUNT:
          if (timer == 9'(periods - 2'd2)) state <= NEXT;
        NEXT: begin
          state <= SETTLE;
          timer <= '0;
          case (step)
            SEARCH: begin
              low_band   <= low_next;
              high_band  <= high_next;
              low_count  <= low_count_next;
              high_count <= high_count_next;
              if (converged) begin
                step        <= LOW;
                band        <= chosen;
                search_band <= chosen;
                search_code <= 8'd64;
              end else
                search_band <= 4'((low_next + high_next) >>> 1);
            end
            LOW: begin
              count_64    <= measured;
              step        <= HIGH;
              search_code <= 8'd192;
            end
            default: begin
              count_192    <= measured;
              state        <= DIVIDE;
              divide_start <= 1'b1;
            end
          endcase
        end
        DIVIDE:
          if (divider_done) begin
            state      <= FINISH;
            kdco_count <= difference[7:0];
            if (difference < signed'({3'b0, MIN_DIFFERENCE}) || difference > 11'sd255) begin
              fail   <= 1'b1;
              no_div <= difference < signed'({3'b0, MIN_DIFFERENCE});
            end else if (magnitude > 10'd511 || divider_zero || fine_value < 0
                         || fine_value > 34'sh00FF_FFFF)
              fail <= 1'b1;
            else
              start_fine <= fine_value[23:0];
          end
        default: begin
          state <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
        end
      endcase
    end

  // K_DCO in kHz a fine LSB: (n192 - n64) divide-by-N periods of DIV in 256 REF periods over
  // 128 LSB, so K = (n192 - n64) N 100 MHz / 32768
  logic [5:0]  modulus;
  logic [27:0] kdco_product;

  assign modulus      = rate == 2'd0 ? 6'd24 : rate == 2'd1 ? 6'd28 : 6'd32;
  assign kdco_product = 28'(kdco_count) * 28'(modulus) * 28'd3125;
  assign kdco_khz     = 16'(kdco_product >> 10);
endmodule
