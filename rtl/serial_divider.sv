module serial_divider #(
  parameter int DIVIDEND_BITS = 32,
  parameter int DIVISOR_BITS  = 25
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
  localparam int STEPS  = 2;
  localparam int WIDTH  = DIVIDEND_BITS + DIVIDEND_BITS % STEPS;
  localparam int CLOCKS = WIDTH / STEPS;
  localparam int COUNT  = $clog2(CLOCKS + 1);

  logic [DIVISOR_BITS:0]             remainder;
  logic [WIDTH-1:0]                  bits;
  logic [COUNT-1:0]                  count;
  logic [STEPS:0][DIVISOR_BITS:0]    stage_remainder;
  logic [STEPS:0][WIDTH-1:0]         stage_bits;

  // restoring division, two quotient bits a clock; the dividend shifts out at the top of bits
  // as the quotient shifts in at the bottom
  assign stage_remainder[0] = remainder;
  assign stage_bits[0]      = bits;

  for (genvar step = 0; step < STEPS; step++) begin : restoring
    logic [DIVISOR_BITS+1:0] shifted;
    logic                    fits;

    assign shifted = {stage_remainder[step], stage_bits[step][WIDTH-1]};
    assign fits    = shifted >= {2'b0, divisor};
    assign stage_remainder[step + 1] =
      (DIVISOR_BITS + 1)'(fits ? shifted - {2'b0, divisor} : shifted);
    assign stage_bits[step + 1] = {stage_bits[step][WIDTH-2:0], fits};
  end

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
        remainder <= stage_remainder[STEPS];
        bits      <= stage_bits[STEPS];
        count     <= count - 1'b1;
        busy      <= count != 1;
        done      <= count == 1;
      end
    end

  assign quotient = by_zero ? '1 : bits[DIVIDEND_BITS-1:0];
  assign exact    = remainder == '0;
endmodule
