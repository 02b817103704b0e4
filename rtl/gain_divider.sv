module gain_divider #(
  parameter int NUMERATOR_BITS = 24,
  parameter int SHIFT          = 14,
  parameter int QUOTIENT_BITS  = 28
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [NUMERATOR_BITS-1:0] numerator,
  input  logic [15:0]               divisor,
  output logic                      busy,
  output logic [QUOTIENT_BITS-1:0]  quotient
);
  localparam int DIVIDEND_BITS = NUMERATOR_BITS + SHIFT;
  localparam int CLOCKS        = QUOTIENT_BITS / 2;

  logic [DIVIDEND_BITS-1:0]    dividend;
  logic [15:0]                 remainder, d;
  logic [17:0]                 d3;
  logic [QUOTIENT_BITS-1:0]    bits;
  logic                        overflow;
  logic [$clog2(CLOCKS+1)-1:0] count;
  logic [17:0]                 shifted, less_one, less_three;
  logic [18:0]                 less_two;
  logic                        high, low;

  // numerator and divisor must hold while busy; the low dividend bits shift out at the top
  // of bits as the quotient bits shift in at the bottom. The divisor is taken at start, and
  // two restoring steps are taken at once against d, 2d and 3d: the first bit is s >= 2d, the
  // second compares the truncated s - 2d with d, the sign of s - 3d flipped by the bit that
  // truncation drops, so bits and remainder are those of two steps in turn from any remainder
  assign dividend   = {numerator, {SHIFT{1'b0}}};
  assign shifted    = {remainder, bits[QUOTIENT_BITS-1 -: 2]};
  assign less_one   = {1'b0, shifted[16:0]} - 18'(d);
  assign less_two   = {1'b0, shifted} - 19'({d, 1'b0});
  assign less_three = shifted - d3;
  assign high       = !less_two[18];
  assign low        = high ? less_three[17] == less_two[17] : !less_one[17];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      bits      <= '0;
      overflow  <= 1'b0;
      d         <= '0;
      d3        <= '0;
      count     <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= 16'(dividend[DIVIDEND_BITS-1:QUOTIENT_BITS]);
      bits      <= dividend[QUOTIENT_BITS-1:0];
      overflow  <= 17'(dividend[DIVIDEND_BITS-1:QUOTIENT_BITS]) >= {1'b0, divisor};
      d         <= divisor;
      d3        <= 18'(divisor) * 18'd3;
      count     <= CLOCKS[$clog2(CLOCKS+1)-1:0];
      busy      <= 1'b1;
    end else if (busy) begin
      case ({high, low})
        2'b00:   remainder <= shifted[15:0];
        2'b01:   remainder <= less_one[15:0];
        2'b10:   remainder <= less_two[15:0];
        default: remainder <= less_three[15:0];
      endcase
      bits      <= {bits[QUOTIENT_BITS-3:0], high, low};
      count     <= count - 1'b1;
      busy      <= count != 1;
    end

  // a quotient that does not fit saturates, a zero divisor among them
  assign quotient = overflow ? '1 : bits;
endmodule
