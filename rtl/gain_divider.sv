module gain_divider #(
  parameter int NUMERATOR_BITS = 24,
  parameter int SHIFT          = 14,
  parameter int QUOTIENT_BITS  = 28,
  parameter int STEPS          = 2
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
  localparam int CLOCKS        = QUOTIENT_BITS / STEPS;

  logic [DIVIDEND_BITS-1:0]            dividend;
  logic [15:0]                         remainder;
  logic [QUOTIENT_BITS-1:0]            bits;
  logic                                overflow;
  logic [$clog2(CLOCKS+1)-1:0]         count;
  logic [STEPS:0][15:0]                stage_remainder;
  logic [STEPS:0][QUOTIENT_BITS-1:0]   stage_bits;

  // numerator and divisor must hold while busy; the low dividend bits shift out at the top
  // of bits as the quotient bits shift in at the bottom
  assign dividend           = {numerator, {SHIFT{1'b0}}};
  assign stage_remainder[0] = remainder;
  assign stage_bits[0]      = bits;

  for (genvar step = 0; step < STEPS; step++) begin : restoring
    logic [16:0] shifted;
    logic        fits;

    assign shifted                   = {stage_remainder[step], stage_bits[step][QUOTIENT_BITS-1]};
    assign fits                      = shifted >= {1'b0, divisor};
    assign stage_remainder[step + 1] = 16'(fits ? shifted - {1'b0, divisor} : shifted);
    assign stage_bits[step + 1]      = {stage_bits[step][QUOTIENT_BITS-2:0], fits};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      bits      <= '0;
      overflow  <= 1'b0;
      count     <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= 16'(dividend[DIVIDEND_BITS-1:QUOTIENT_BITS]);
      bits      <= dividend[QUOTIENT_BITS-1:0];
      overflow  <= 17'(dividend[DIVIDEND_BITS-1:QUOTIENT_BITS]) >= {1'b0, divisor};
      count     <= CLOCKS[$clog2(CLOCKS+1)-1:0];
      busy      <= 1'b1;
    end else if (busy) begin
      remainder <= stage_remainder[STEPS];
      bits      <= stage_bits[STEPS];
      count     <= count - 1'b1;
      busy      <= count != 1;
    end

  // a quotient that does not fit saturates, a zero divisor among them
  assign quotient = overflow ? '1 : bits;
endmodule
