module serial_divider #(
  parameter int DIVIDEND_BITS = 32,
  parameter int DIVISOR_BITS  = 25,
  // 1: the divisor is taken at start and held; 0: the divisor input is used on every clock
  parameter bit HOLD_DIVISOR  = 1'b1
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [DIVIDEND_BITS-1:0] dividend,
  input  logic [DIVISOR_BITS-1:0]  divisor,
  output logic                     busy,
  output logic                     done,
  output logic [DIVIDEND_BITS-1:0] quotient,
  output logic                     exact,
  output logic                     by_zero
);
  localparam int WIDTH  = DIVIDEND_BITS + DIVIDEND_BITS % 2;
  localparam int CLOCKS = WIDTH / 2;
  localparam int COUNT  = $clog2(CLOCKS + 1);
  localparam int R      = DIVISOR_BITS + 1;

  logic [R-1:0]            remainder;
  logic [WIDTH-1:0]        bits;
  logic [COUNT-1:0]        count;
  logic [DIVISOR_BITS-1:0] d;
  logic [R:0]              d3;
  logic [R+1:0]            shifted;
  logic [R+1:0]            less_one, less_three;
  logic [R+2:0]            less_two;
  logic                    high, low;

  // restoring division, two quotient bits a clock; the dividend shifts out at the top of bits
  // as the quotient shifts in at the bottom. The two steps of a clock are taken at once against
  // d, 2d and 3d, giving the same bits and remainder as two steps in turn from any remainder,
  // truncations included: the first bit is s >= 2d; the second, after it, compares the
  // truncated s - 2d with d, which is the sign of s - 3d flipped by the bit that truncation drops
  if (HOLD_DIVISOR) begin : held
    logic [DIVISOR_BITS-1:0] held_d;
    logic [R:0]              held_d3;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        held_d  <= '0;
        held_d3 <= '0;
      end else if (start) begin
        held_d  <= divisor;
        held_d3 <= (R + 1)'(divisor) * (R + 1)'(3);
      end

    assign d  = held_d;
    assign d3 = held_d3;
  end else begin : live
    assign d  = divisor;
    assign d3 = (R + 1)'(divisor) * (R + 1)'(3);
  end

  assign shifted    = {remainder, bits[WIDTH-1 -: 2]};
  assign less_one   = {1'b0, shifted[R:0]} - (R + 2)'(d);
  assign less_two   = {1'b0, shifted} - (R + 3)'({d, 1'b0});
  assign less_three = shifted - (R + 2)'(d3);
  assign high       = !less_two[R+2];
  assign low        = high ? less_three[R+1] == less_two[R+1] : !less_one[R+1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      bits      <= '0;
      count     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      by_zero   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        bits      <= WIDTH'(dividend);
        count     <= COUNT'(CLOCKS);
        busy      <= 1'b1;
        by_zero   <= divisor == '0;
      end else if (busy) begin
        case ({high, low})
          2'b00:   remainder <= shifted[R-1:0];
          2'b01:   remainder <= less_one[R-1:0];
          2'b10:   remainder <= less_two[R-1:0];
          default: remainder <= less_three[R-1:0];
        endcase
        bits  <= {bits[WIDTH-3:0], high, low};
        count <= count - 1'b1;
        busy  <= count != 1;
        done  <= count == 1;
      end
    end

  assign quotient = by_zero ? '1 : bits[DIVIDEND_BITS-1:0];
  assign exact    = remainder == '0;
endmodule
